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

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run signoff/cirmo.toml`) on a clean clone of commit 0d074df, at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). It ended `SIGNOFF OPEN`: every row that failed is on the pending list. Every figure is from the transistor schematic with estimated wire loads, and the bench that printed it is named in the first column. Nothing here comes from a model or an estimate, because the loop model is not built. Every figure that both runs printed equals, to the last digit, those of the CI run of commit 7e2a2e7 and of local `signoff sim` runs of commit e3b2c22, whose circuits are the same; their sweep still took a crossing ahead of the window moved by up to 0.5 ps, and printed the injection figures that the bench now rejects.

| Figure (bench) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Locked reference cycles at the end, worse of I and Q (loop) | >= 16 | 0 (I), 16 (Q) | 16 | 0 (I), 1 (Q) | unmet at tt and ff |
| Static phase error, worse of I and Q (loop) | <= 3.5 ps at ss | 14.06 (I) | 3.09 (Q) | 21.18 (I), not locked | met at ss |
| Reference spur, worse of I and Q (loop) | <= -35 dBc | -30.70 (I) | -29.44 (Q) | -25.80 (I) | unmet |
| Power of the core over locked cycles (loop) | <= 20 mW at tt | none, no locked cycle | 0.259 mW | none, no locked cycle | unmet at tt (no figure) |
| Error at the detector's null, 250 MHz (loop) | <= 2 ps | none, run rejected (a stage crossing ahead of the window moved by 0.162 ps) | none, runt window | 18.43 | unmet |
| Replaced feedback edge moved by the window, worst of 175, 250, 275 MHz (loop) | <= 0.5 ps | none (7.72 at 175 MHz; 250 and 275 MHz rejected) | none (250 MHz runt, 175 and 275 MHz rejected) | none (9.38 and 5.67 at 175 and 250 MHz; 275 MHz rejected) | unmet |
| Injection transfer, largest slope within 15 ps (loop) | <= 0.3 ps/ps | none (0.527 at 175 MHz) | none | none | unmet |
| Injected edge moved over trim codes 0 to 31 (loop) | <= 0.3 ps | none, lead runs rejected | none, lead runs rejected | none, lead run rejected | unmet |
| Trim code from the calibration in the core (loop) | not 0 or 31 | 21 | 25 | 19 | for the datasheet |
| Lowest frequency, code 0, fine low (ring) | <= 2.8 GHz | 2.10 | 1.92 | 2.40 | met |
| Highest frequency, code 31, fine high (ring) | >= 4.4 GHz | 5.53 | 4.59 | 6.59 | met |
| Least band overlap (ring) | >= 10% | 76.4 | 75.3 | 75.8 | met |
| Systematic I/Q spacing error (ring) | | 0.55 ps | 0.51 ps | 0.72 ps | for the datasheet |
| Divider maximum input, /16 and /8 (divider) | >= 4.4 GHz | >= 20 | >= 20 | >= 20 | met, top of the sweep |
| Least sel edge distance from a stage-1 or feedback crossing (sel_gen) | >= 15 ps | 19.7 | 20.2 | 17.6 | met |
| Least sel edge distance from a feedback crossing (sel_gen) | >= 0.125 T | 0.149 | 0.147 | 0.159 | met |
| Miss with the reference 0.3 T early and late / aligned (sel_gen) | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| Detector offset after calibration (pd) | <= 1.0 ps | 0.025 | -0.354 | 0.688 | met |
| Detector trim code found (pd) | not 0 or 31 | 15 | 18 | 13 | met |

The loop locks and holds at ss. At tt and ff the error on I runs past the 10 ps lock window and settles 14 and 21 ps ahead of the ring's own edge: the loop bench's open-loop sweep puts the detector's null where the injected edge is 18.4 ps ahead of the ring's own at ff (20.2 ps at tt in the CI run of commit 7e2a2e7, from a run that the bench now rejects), from the sharp reference edge at the mux and the window's shift of the feedback edge (design review, section 4, R18 and R19). The sweep rejects a run in which a crossing ahead of the window moves by more than 0.1 ps against the run with the window held closed. The printed moves reach 0.19 ps; at 250 MHz at tt and ff the window's enable alone moves a stage-1 crossing there by 0.16 and 0.08 ps, which is not numerical noise, so most injection runs give no figure (design-failure note `doc/failures/sweep-disturbance-ahead.md`; the datasheet, section 4.5, keeps the figures of the earlier run that took moves up to 0.5 ps). This was the third attempt at the loop's rows; a stage with two input pairs and one shaping copy of the ring stage were run locally and did not land (design-failure note `doc/failures/injection-third-attempt.md`). The lock transients of the three corners are `doc/plots/lock_tt.png`, `lock_ss.png` and `lock_ff.png`, drawn by `cirmo/plots.py`, which the loop bench calls; they are those of the local runs of commit e3b2c22, byte for byte the plots of the CI run. The full injection grid at 175 and 275 MHz (`make sweep`) is in the datasheet, section 4.6, with its failures. Rows that are not met stand in `signoff/pending` with their best figures and attempt counts.

The planted fault `faults/miss_strobe_at_opening.patch` clocks the select generator's miss flop with the opening strobe; signoff applies it to a copy and requires the row `miss_flag_aligned` to fail there.

## 2 Simulation time

The whole core holds 775 transistor instances (counted over the netlists). In the CI run of commit 0d074df a time point of its transient cost about 12.4 to 14.8 ms of CPU in the loop bench's closed runs (1,120 to 1,338 s for about 90,500 time points at a largest step of 1.5 ps), about 33 to 39 s a reference edge. Every bench runs at most `OMP_NUM_THREADS` ngspice processes at once, which signoff sets to one.

The whole CI run of commit 0d074df (`.ci/run` on a clean clone with an empty HOME, 8 cores, on a machine that ran nothing else) took 3,354 s of wall time and 12,769 s of CPU (3.55 hours, user plus system of every process it started, read by `/usr/bin/time`). The same simulations in the CI run of commit 7e2a2e7, an hour earlier on the same machine, took 3,084 s and 11,567 s (3.21 hours); the figures were identical, so the difference is the machine's speed. Both are above the plan's 3 hours of CPU, and the budget stands in `signoff/pending` (key `ci-cpu`). On two cores 12,769 s comes to about 106 minutes if the runs pack evenly, close to CI's 120. The loop bench took 2,910, 2,675 and 3,041 s of CPU at tt, ss and ff, against 2,400 s a corner: band search and calibration 387 to 411 s, open-loop sweep 1,168 to 1,303 s, closed run 1,120 to 1,338 s. The block benches, the planted fault's reruns of the sel_gen bench at the three corners, the set-up of the Python environment and the tests (about 2 s) took the remaining 4,143 s. Only the loop bench prints its own CPU. In local runs at ss, which shared the machine, the ring, sel_gen, divider and pd benches took 428, 255, 190 and 152 s of user CPU (1,025 s together, against 1,000 s a corner).

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Every command below builds the Python environment (`.venv`, with numpy, scipy, numba, matplotlib and pytest from PyPI) when it is missing. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make loop` | Main job: the loop bench at typical, which calibrates the detector in the core, makes the open-loop injection sweep and runs the closed transistor loop, and copies its lock transient plot to `doc/plots/lock_tt.png` whenever the bench drew one |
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
