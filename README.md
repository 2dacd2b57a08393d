# CIRMO

CIRMO is a multiplying DLL for the general clock generator of an ASAP7 system on chip. It multiplies a 175 to 275 MHz reference by 16 and delivers 2.8 to 4.4 GHz in quadrature (4.0 GHz from 250 MHz), and it carries its own frequency monitor. A two-stage pseudo-differential ring runs at 16 times the reference. Once every reference cycle the injection mux ahead of the first stage passes the reference edge in place of the ring's own edge, so the ring's accumulated jitter is cleared every 16 output cycles. A clocked comparator samples the ring's own edge at the moment of injection, and its early or late decision drives a bang-bang charge pump into a passive filter whose voltage trims the ring's fine tail current. It is a pre-layout design on the kit's predictive models, and every block is a hand-written transistor subcircuit.

```
            refp/refn     sel                          sel = 0
 ref_in -> ref_buf -> inj_mux -> delay_cell -> inj_mux -> delay_cell -+-> out_buf x4 -> I IB Q QB
              |          ^ fb     stage 1      (dummy)    stage 2     |       |
              |          +------------ crossed feedback <-------------+       +-> prescaler /8 -> pre_clk
              |                                                               +-> div16 -> sel_gen -> sel, miss
              +-> pd (clock and data through replicas of the two mux paths) <- fb
              |     early -> cp -> lpf -> vfine -> bias -> vfn, vbn -> tails of both stages
              +-> ref_clk -> logic (not built yet)
```

## 1 Results

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run signoff/cirmo.toml`) on a clean clone of commit 2f3e3f4, at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Every figure is from the transistor schematic with estimated wire loads, and the bench that printed it is named in the first column. Nothing here comes from a model or an estimate, because the loop model is not built. Commits after 2f3e3f4 give the detector its own clock leg and load the core deck's miss output; the pd bench ran them at tt, ss and ff, and no whole sign-off run covers them yet.

| Figure (bench) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Locked reference cycles at the end, after the gear change (loop) | >= 16 | 32 | 32 | no lock | unmet at ff |
| Static phase error, worse of I and Q (loop) | <= 3.5 ps at ss | 5.05 (I) | 8.64 (Q) | no value | unmet at ss |
| Reference spur, worse of I and Q (loop) | <= -35 dBc | -34.97 (Q) | -28.07 (I) | no value | unmet |
| Power of the core, locked (loop) | <= 20 mW at tt | 0.227 mW | 0.198 mW | no value | met at tt |
| Trim code from the calibration in the core (loop) | not 0 or 31 | 17 | 20 | 17 | for the datasheet |
| Lowest frequency, code 0, fine low (ring) | <= 2.8 GHz | 2.10 | 1.93 | 2.36 | met |
| Highest frequency, code 31, fine high (ring) | >= 4.4 GHz | 5.52 | 4.59 | 6.52 | met |
| Least band overlap (ring) | >= 10% | 76.7 | 75.3 | 76.0 | met |
| Fine gain at 4.0 GHz (ring) | | 1614 MHz/V | 965 MHz/V | 2157 MHz/V | for the datasheet |
| Systematic I/Q spacing error (ring) | | 0.07 ps | 0.05 ps | 0.11 ps | for the datasheet |
| Divider maximum input, /16 and /8 (divider) | >= 4.4 GHz | >= 20 | >= 20 | >= 20 | met, top of the sweep |
| Select delay, 2.8 and 4.4 GHz (sel_gen) | 45 to 85 ps | 61.3 to 62.2 | 77.4 to 79.6 | 50.9 to 51.2 | met, but the rule itself puts a sel edge on a stage-1 crossing (finding R11) |
| Least sel edge distance from a feedback edge (sel_gen) | >= 0.125 T | 0.172 | 0.136 | 0.143 | met |
| Detector offset after calibration (pd) | <= 1.0 ps | timed out | -0.75 | -0.58 | unmet at tt, where the bench passed its 20-minute limit on a loaded machine |
| Detector trim code found (pd) | not 0 or 31 | timed out | 14 | 10 | as above |
| Injection transfer, largest slope within 15 ps (injection) | <= 0.3 ps/ps | no figure | no figure | no figure | unmet: at 2.8 GHz a runt window precedes the real one and the ring slips, so the bench ends without a figure |
| Replaced feedback edge moved by the window (injection) | <= 0.5 ps | -5.8 at 4.0 GHz | -6.0 at 4.0 GHz | no figure | unmet |
| Injected edge moved over trim codes 0 to 31 (injection) | <= 0.3 ps | no figure | no figure | 1.19 | unmet |

The injection bench shows why lock is fragile. With the present select generator the opening sel edge lands within 3.4 ps of a stage-1 crossing at 4.0 and 4.4 GHz, the window moves the replaced feedback edge by about 5 to 6 ps, and the trim bank moves the injected edge by 19 ps over its codes at tt (design-failure note `doc/failures/injection-select-edges.md`). At ff the loop did not lock: the ring slipped and fell back every 14 cycles (`doc/plots/lock_ff.png`), and the bench stopped before its lock figures. The lock transients of the three corners are `doc/plots/lock_tt.png`, `lock_ss.png` and `lock_ff.png`, drawn by `cirmo/plots.py`, which the loop bench calls, in that CI run. The run ended SIGNOFF FAIL, because the lock row at ff and the detector rows at tt (the pd bench passed its time limit) were not on the pending list; they are now. Rows that are not met stand in `signoff/pending` with their reasons.

## 2 Simulation time

The whole core holds 673 transistor instances, and a time point of its transient costs 16 to 18 ms of CPU, 91% of it in device evaluation, so every reference cycle of the whole core at a 2 ps step costs about 35 s. Every bench runs at most `OMP_NUM_THREADS` ngspice processes at once, which signoff sets to one.

The whole CI run of commit 2f3e3f4 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 4,555 s of wall time (76 minutes) and 26,512 s of CPU (7.4 hours, user plus system of every process it started, read by `/usr/bin/time`), while other simulations of the project shared the machine. That is above the plan's 3 hours of CPU, so a two-core machine would not finish within its 120 minutes; it stands in `signoff/pending`. The largest shares are the loop bench (3,702 s of CPU at tt and 3,614 s at ss, of which the closed-loop transient of 53 reference cycles took about 2,450 s) and the injection bench (2,126 s at ff). The ring bench now steps its code through the bands inside one run a fine level (about 410 s a corner against 1,660 s before), and the pump bench, which no row uses and signoff therefore no longer runs, was moved to a 5 ps step. In that run the pd bench passed its 20-minute limit at tt; its leaner version in the next commit takes about 290 s of CPU a corner.

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and runs the main job, the closed transistor loop at typical, which writes its lock transient plot and copies it to `doc/plots/lock_tt.png` when the bench passes |
| `make test` | Builds the Python environment and passes the tests of the measurement code |

`make loop CORNER=ss` runs another corner, `make ring` (also `divider`, `sel_gen`, `pd`, `cp`, `injection`) runs one bench, and `make signoff` runs the whole sign-off as CI does. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | The eleven leaf blocks, one subcircuit a file |
| `core/` | The assemblies `ring.sp` and `cirmo_core.sp` |
| `benches/` | Block benches and the loop bench; `standins/` holds the behavioural stand-ins of the first closed loop |
| `cirmo/` | Runner, deck builder, measurements and plots in Python |
| `tests/` | pytest cases of the measurements; `cases/` holds the inputs written here |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review record, datasheet, design-failure notes and plots |
