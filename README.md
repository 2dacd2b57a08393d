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

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run signoff/cirmo.toml`) on a clean clone of commit cf0fa41, at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Every figure is from the transistor schematic with estimated wire loads, and the bench that printed it is named in the first column. Nothing here comes from a model or an estimate, because the loop model is not built. The circuits of that commit are those of commit 406d519, and the loop, ring, divider and pd figures repeat that commit's CI run to every printed digit.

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
| Least sel edge distance from a stage-1 or feedback crossing (sel_gen) | >= 15 ps | 23.7 | 24.4 | 19.5 | met |
| Least sel edge distance from a feedback crossing (sel_gen) | >= 0.125 T | 0.131 | 0.107 | 0.151 | unmet at ss |
| Miss with the reference 0.3 T early and late / aligned (sel_gen) | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| Detector offset after calibration (pd) | <= 1.0 ps | 0.025 | -0.354 | 0.688 | met |
| Detector trim code found (pd) | not 0 or 31 | 15 | 18 | 13 | met |
| Injection transfer, largest slope within 15 ps, 2.8 / 4.0 / 4.4 GHz (injection) | <= 0.3 ps/ps | -0.34 / -0.10 / 0.08 | bench failed | bench failed | unmet |
| Replaced feedback edge moved by the window, worst (injection) | <= 0.5 ps | 11.5 | bench failed | bench failed | unmet |
| Injected edge moved over trim codes 0 to 31 (injection) | <= 0.3 ps | 0.010 | bench failed | bench failed | met at tt |
| Error of the injected edge at the detector's null, 2.8 / 4.0 / 4.4 GHz (injection) | | -17.5 / -12.8 / -10.1 ps | bench failed | bench failed | for the datasheet |

The injection bench now computes every figure at tt. It failed at ss, where the ring cannot reach 4.4 GHz, and at ff, where one injection at 2.8 GHz found 17 output periods in its cycle; signoff takes no figure of a bench that failed, and the figures it printed there are in the datasheet. The bench explains the loop at tt: the detector nulls the reference at the mux against the ring's own edge, and there stage 1 answers the sharp reference 10 to 18 ps sooner than it answers the ring's slow edge, so the loop's lock point on I lies outside the 10 ps lock window. In a local run, two copies of the ring stage ahead of the muxes took that error from -12.8 to +0.66 ps at 4.0 GHz, but they moved the detector's null out of its trim range in the core and are not in the product (design-failure note `doc/failures/injection-reference-shape.md`). The lock transients of the three corners are `doc/plots/lock_tt.png`, `lock_ss.png` and `lock_ff.png`, drawn by `cirmo/plots.py`, which the loop bench calls, in the CI run of commit 406d519, whose loop runs are the same. Rows that are not met stand in `signoff/pending` with their reasons.

The planted fault `faults/miss_strobe_at_opening.patch` clocks the select generator's miss flop with the opening strobe; signoff applies it to a copy and requires the row `miss_flag_aligned` to fail there.

## 2 Simulation time

The whole core holds 759 transistor instances, and a time point of its transient cost 16 to 23 ms of CPU in local runs on a lightly loaded machine, 91% of it in device evaluation, and 28 ms in the loop bench of the CI run of commit cf0fa41, which shared the machine; every reference cycle of the whole core at a 2 ps step costs about 35 to 60 s. Every bench runs at most `OMP_NUM_THREADS` ngspice processes at once, which signoff sets to one.

The whole CI run of commit cf0fa41 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 4,711 s of wall time and 26,730 s of CPU (7.4 hours, user plus system of every process it started, read by `/usr/bin/time`). Local bench runs shared the machine for part of that run, so its wall time is longer than the run alone would take; its CPU time counts only the run's own processes. That is above the plan's 3 hours of CPU, so a two-core machine would not finish within its 120 minutes; it stands in `signoff/pending`. The largest shares are the loop bench (3,900, 3,774 and 3,980 s of CPU at tt, ss and ff, of which the closed-loop transient of 53 reference cycles took 2,983, 2,877 and 3,036 s) and the injection bench (2,645, 1,959 and 2,716 s), which now runs all its runs at every corner. The sel_gen bench reads one reference train a frequency at a 2 ps step, which took it from about 1,300 s to 530 to 630 s of wall time a corner in that run. The planted fault's rerun of the sel_gen bench took 438 s.

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Every command below builds the Python environment (`.venv`, with numpy, scipy, numba, matplotlib and pytest from PyPI) when it is missing. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make loop` | Main job: the loop bench at typical, which calibrates the detector in the core, makes the open-loop injection sweep and runs the closed transistor loop, and copies its lock transient plot to `doc/plots/lock_tt.png` when the bench passes |
| `make test` | Passes the tests of the measurement code |
| `make sweep` | The full injection grid at 175 and 275 MHz outside CI, written to `build/sweep/CORNER` |
| `make ring` | One block bench at one corner, likewise `divider`, `sel_gen`, `pd` and `cp` |
| `make signoff` | The whole sign-off, as CI runs it |

`CORNER=ss` (or `ff`) selects another corner for `loop`, `sweep` and the block benches. CI (`.ci/run`) installs make and the venv module where they are missing, runs `make test` and then `signoff run` on every configuration in `signoff/`, with a scratch HOME when HOME is empty.

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | The eleven leaf blocks, one subcircuit a file |
| `core/` | The assemblies `ring.sp` and `cirmo_core.sp` |
| `benches/` | Block benches, the loop bench and the full injection sweep; `standins/` holds the behavioural stand-ins of the first closed loop |
| `cirmo/` | Runner, deck builder, measurements and plots in Python |
| `tests/` | pytest cases of the measurements; `cases/` holds the inputs written here |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review record, datasheet, design-failure notes and plots |
