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

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run signoff/cirmo.toml`) on a clean clone of commit 406d519, at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Every figure is from the transistor schematic with estimated wire loads, and the bench that printed it is named in the first column. Nothing here comes from a model or an estimate, because the loop model is not built. In that commit the select generator times both sel edges from stage 1 and the ring carries a load dummy of the injecting mux (design-failure note `doc/failures/sel_gen-stage1-taps.md`).

| Figure (bench) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Locked reference cycles at the end, worse of I and Q (loop) | >= 16 | 0 (I), 32 (Q) | 32 | 0 | unmet at tt and ff |
| Static phase error, worse of I and Q (loop) | <= 3.5 ps at ss | 11.49 (I) | 6.96 (Q) | 21.01 (I), not locked | unmet at ss |
| Reference spur, worse of I and Q (loop) | <= -35 dBc | -30.03 (I) | -26.41 (Q) | -26.50 (I) | unmet |
| Power of the core, locked (loop) | <= 20 mW at tt | 0.261 mW | 0.229 mW | 0.316 mW | met at tt |
| Trim code from the calibration in the core (loop) | not 0 or 31 | 21 | 25 | 19 | for the datasheet |
| Lowest frequency, code 0, fine low (ring) | <= 2.8 GHz | 1.96 | 1.81 | 2.22 | met |
| Highest frequency, code 31, fine high (ring) | >= 4.4 GHz | 5.20 | 4.33 | 6.15 | unmet at ss |
| Least band overlap (ring) | >= 10% | 76.6 | 75.2 | 76.0 | met |
| Systematic I/Q spacing error (ring) | | 0.51 ps | 0.48 ps | 0.68 ps | for the datasheet |
| Divider maximum input, /16 and /8 (divider) | >= 4.4 GHz | >= 20 | >= 20 | >= 20 | met, top of the sweep |
| Least sel edge distance from a stage-1 or feedback crossing (sel_gen) | >= 15 ps | 23.6 | 24.5 | 19.4 | met |
| Least sel edge distance from a feedback crossing (sel_gen) | >= 0.125 T | 0.131 | 0.108 | 0.151 | unmet at ss |
| Miss with the reference 0.3 T early and late / aligned (sel_gen) | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| Detector offset after calibration (pd) | <= 1.0 ps | 0.025 | -0.354 | 0.688 | met |
| Detector trim code found (pd) | not 0 or 31 | 15 | 18 | 13 | met |
| Injection transfer, largest slope within 15 ps (injection) | <= 0.3 ps/ps | 0.078 at 4.4 GHz, none at 2.8 and 4.0 GHz | no figure | -0.31 at 4.0 GHz, none at 4.4 GHz | unmet |
| Replaced feedback edge moved by the window (injection) | <= 0.5 ps | 11.5 at 2.8 GHz, 4.8 at 4.4 GHz | no figure | 12.6 at 2.8 GHz, 7.8 at 4.0 GHz | unmet |
| Injected edge moved over trim codes 0 to 31 (injection) | <= 0.3 ps | no figure | no figure | 0.020 | met at ff |

The new window lands its edges 19 to 35 ps after the stage-1 crossing, clear of both crossings, and at tt and 4.4 GHz the injection transfer fell to 0.078 ps/ps, inside its row. At tt the loop held Q within 2.3 ps of the reference for all 32 tracking cycles, but the injected I edge stayed 11.5 ps from the ring's own I timing, outside the 10 ps that counts a cycle as locked, so the lock row reads 0 on I. The load dummy did not stop the window from moving the replaced feedback edge, and the taps' load took the top of the band at ss below 4.4 GHz. The injection bench found no figure where the band was out of reach (ss, 4.4 GHz), where a transient stopped on its time step (tt, 2.8 GHz) and where a window of its placement or trim run did not close inside the run. The lock transients of the three corners are `doc/plots/lock_tt.png`, `lock_ss.png` and `lock_ff.png`, drawn by `cirmo/plots.py`, which the loop bench calls, in that CI run. Rows that are not met stand in `signoff/pending` with their reasons.

## 2 Simulation time

The whole core holds 759 transistor instances, and a time point of its transient costs 16 to 23 ms of CPU, 91% of it in device evaluation, so every reference cycle of the whole core at a 2 ps step costs about 35 to 45 s. Every bench runs at most `OMP_NUM_THREADS` ngspice processes at once, which signoff sets to one.

The whole CI run of commit 406d519 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 3,634 s of wall time and 22,826 s of CPU (6.3 hours, user plus system of every process it started, read by `/usr/bin/time`). That is above the plan's 3 hours of CPU, so a two-core machine would not finish within its 120 minutes; it stands in `signoff/pending`. The largest shares are the loop bench (3,365 s of CPU at tt and 3,236 s at ss, of which the closed-loop transient of 53 reference cycles took 2,339 s and 2,290 s), the injection bench (1,486 s at tt) and the sel_gen bench (about 1,200 s a corner in local runs).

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
