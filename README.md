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

The closed transistor loop locks at ss and holds 32 cycles, but at tt it loses lock after the change to the tracking gear, and at ff its transient stops on its time step, so the rows lock_tt and lock are not met yet (see `doc/datasheet.rst`, section 4.1, and `signoff/pending`). The lock transients of that run are `doc/plots/lock_ss.png` (locked) and `doc/plots/lock_tt.png` (acquired, then lost after the gear change), both drawn by `cirmo/plots.py`, which the loop bench calls. The ring's tuning curves at tt are `doc/plots/ring_tuning_tt.png`, drawn by `doc/plots/ring_tuning.py`.

The table gives each figure at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Every figure comes from the transistor schematic with estimated wire loads, and was made by one CI sign-off run (`signoff run signoff/cirmo.toml`, bench named in the first column) of commit 2b5b633, whose circuits and benches are unchanged since, but for the loop bench drawing its plot ahead of its figures. Nothing here comes from a model or an estimate yet, because the loop model is not built.

| Figure (bench) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Locked reference cycles at the end, after the gear change (loop) | >= 16 | lost lock | 32 | no value | unmet at tt and ff |
| Static phase error of the injected edge (loop) | <= 3.5 ps at ss | | 1.49 ps | | met |
| Reference spur (loop) | <= -35 dBc | no value | -33.7 | no value | unmet |
| Power of the core, locked (loop) | <= 20 mW at tt | no value | 0.196 mW | no value | unmet (no tt value) |
| Lowest frequency, code 0, fine low (ring) | <= 2.8 GHz | 2.10 | 1.93 | 2.36 | met |
| Highest frequency, code 31, fine high (ring) | >= 4.4 GHz | 5.52 | 4.59 | 6.52 | met |
| Least band overlap (ring) | >= 10% | 76.7 | 75.3 | 76.1 | met |
| Fine gain at 4.0 GHz (ring) | | 1613 MHz/V | 965 MHz/V | 2156 MHz/V | for the datasheet |
| Systematic I/Q spacing error (ring) | | 0.07 ps | 0.05 ps | 0.11 ps | for the datasheet |
| Divider maximum input, /16 and /8 (divider) | >= 4.4 GHz | >= 20 | >= 20 | >= 20 | met, top of the sweep |
| Select delay, 2.8 and 4.4 GHz (sel_gen) | 45 to 85 ps | 61.3 to 62.2 | 77.4 to 79.6 | 50.9 to 51.2 | met |
| Least sel edge distance from a feedback edge (sel_gen) | >= 0.125 T | 0.172 | 0.136 | 0.143 | met |
| Detector offset after calibration (pd) | <= 1.0 ps | -0.23 | -0.75 | -0.58 | met |
| Detector trim code found (pd) | not 0 or 31 | 12 | 14 | 10 | met |

Rows not in the table (I/Q spacing at 3 sigma, random jitter, loop bandwidth, lock time, monitor, watchdog, the logic's bench and flow, model agreement) have no bench yet and stand in `signoff/pending`.

## 2 Simulation time

The whole core holds 673 transistor instances. In the CI sign-off run the closed-loop transient at ss took 122,766 time points and 1,466 s of CPU, 11.9 ms a point, with the other benches sharing the 8 cores (the loop bench's figures time_points, loop_cpu_s and point_cost_ms). The loop bench at a corner (band search, calibration search, phase run, then 61 reference cycles of the whole deck) took about 50 minutes of wall time in that run, against the plan's 30 minutes for the transistor run alone, and the closed-loop transient alone about 25 minutes. No corner has yet been moved to the specification's fallback. If the run must be shortened, the fallback is the settling run with behavioural oscillator and dividers fitted at the corner, plus a transistor run of at least 40 reference cycles started in lock.

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and runs the main job, the closed transistor loop at typical, which writes its lock transient plot and copies it to `doc/plots/lock_tt.png` when the bench passes |
| `make test` | Builds the Python environment and passes the tests of the measurement code |

`make loop CORNER=ss` runs another corner, `make ring` (also `divider`, `sel_gen`, `pd`, `cp`) runs one block bench, and `make signoff` runs the whole sign-off as CI does. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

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
