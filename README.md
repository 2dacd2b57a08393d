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
              +-> ref_clk -> cirmo_ctrl (sequencer, band search, trim, lock, monitor, watchdog, registers)
```

## 1 Results

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run signoff/cirmo.toml`) on a clean clone of commit e45bce1, at the three corners of the locked limits (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). It ended `SIGNOFF OPEN`: every row that failed is on the pending list. The last column says where each figure comes from: the transistor schematic with estimated wire loads, the loop model fitted to the blocks at that corner, or an estimate from simulated sensitivities and device noise. The bench that printed a figure is named in the first column, and a loop figure names its run. The block and logic figures equal, to the last digit, those of the CI run of commit 92c4d83 but for the ring's least band overlap at ff (75.6% against 75.8%), which the ring bench's new edge and period method reads; the model's lock time at ss is 3.32 us against 4.34, since a cycle now counts as locked only within the 10 ps lock window. The loop figures come from the two runs of the specification's fallback, which replace the closed transistor run. The cp bench's own row on the fine step's requests comes from the local `signoff sim` run of commit 9d34a26, and the model's and the logic bench's figures equal, to the last digit, those of the local `signoff sim` runs of commit 93cd879, in which the pump makes a packet only with `cp_en` and the sequencer sets `cp_en` for the fine step's bursts. The whole CI run of commit e259cbf printed the same figures as the table at every corner, the cp row's among them, and ended `SIGNOFF OPEN` with every planted fault caught.

| Figure (bench) | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| Locked reference cycles, worse of I and Q (loop, transistor run) | >= 16 | 0 | 0 | 0 | transistors | unmet |
| Static phase error, worse of I and Q (loop, transistor run) | <= 3.5 ps at ss | 19.43 (I) | 24.14 (I) | 14.78 (I) | transistors | unmet |
| Reference spur, worse of I and Q (loop, transistor run) | <= -35 dBc | -28.04 (I) | -23.42 (I) | -27.97 (I) | transistors | unmet |
| Power of the core over locked cycles (loop, transistor run) | <= 20 mW at tt | none, no locked cycle | none, no locked cycle | none, no locked cycle | transistors | unmet at tt (no figure) |
| Least time from a falling ref_clk to a change of early or miss (loop, settling and transistor runs) | >= 50 ps (own row) | 1,076.9 | 1,098.8 | 1,062.3 | behavioural ring and dividers, then transistors | met |
| Model against transistors, settling from reference 2 (loop, settling run) | <= 20% | 28.9 (reference 29 against 40) | none, no detector null to fit the model to | none, the settling run had not settled | model against the settling run (behavioural ring and dividers, other blocks transistors) | unmet |
| Error at the detector's null, 250 MHz (loop, sweep) | <= 2 ps | 22.64 | none, every injection within 15 ps early | 19.92 | transistors | unmet |
| Replaced feedback edge moved by the window, worst of 175, 250, 275 MHz (loop, sweep) | <= 0.5 ps | 7.72 | 6.02 | 9.38 | transistors | unmet |
| Injection transfer, largest slope within 15 ps (loop, sweep) | <= 0.3 ps/ps | 0.527 | 0.134 | none (no slope at 175 MHz; 0.763 at 250 MHz) | transistors | unmet at tt and ff |
| Injected edge moved over trim codes 0 to 31 (loop, sweep) | <= 0.3 ps | 0.0027 | 0.0022 | none, both leads voided by a move ahead of the window | transistors | unmet at ff (no figure) |
| Trim code from the calibration in the core (loop) | not 0 or 31 | 21 | 25 | 19 | transistors | for the datasheet |
| Random jitter, 10 kHz to 125 MHz (model) | <= 4 ps rms (stretch 3) | 1.35 | 1.24 | 1.39 | model, estimate | met |
| Loop bandwidth, worst of 175, 250, 275 MHz (model) | <= 12 MHz | 1.27 | 0.86 | 2.24 | model | met |
| Lock from cold start, worst case, counted within the 10 ps lock window (model) | <= 5 us | 3.24 | 3.32 | 2.26 | model | met |
| Monitor reading against 128 (model) | <= 1 count | 0 | 0 | 0 | model | met |
| Reference periods to the loss flag (model) | <= 8 | 6.53 | 6.86 | 6.34 | model | met |
| Failed cases of the logic bench (logic) | 0 | 0 of 23 (one run on the parameters of all three corners) | | | logic around the model | met |
| Lock from cold start, worst of 175, 250, 275 MHz (logic) | <= 5 us | 3.32 (on the ss parameters) | | | logic around the model | met |
| Monitor reading against 128 (logic) | <= 1 count | 0 | | | logic around the model | met |
| Reference periods to the loss flag (logic) | <= 8 | 7.68 | | | logic around the model | met |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | logic in Icarus | met |
| Lowest frequency, code 0, fine low (ring) | <= 2.8 GHz | 2.10 | 1.92 | 2.40 | transistors | met |
| Highest frequency, code 31, fine high (ring) | >= 4.4 GHz | 5.53 | 4.59 | 6.59 | transistors | met |
| Least band overlap (ring) | >= 10% | 76.4 | 75.3 | 75.6 | transistors | met |
| Systematic I/Q spacing error (ring) | | 0.55 ps | 0.51 ps | 0.72 ps | transistors | for the datasheet |
| Divider maximum input, /16 and /8 (divider) | >= 4.4 GHz | >= 20 | >= 20 | >= 20 | transistors | met, top of the sweep |
| Least sel edge distance from a stage-1 or feedback crossing (sel_gen) | >= 15 ps | 19.7 | 20.2 | 17.6 | transistors | met |
| Least sel edge distance from a feedback crossing (sel_gen) | >= 0.125 T | 0.149 | 0.147 | 0.159 | transistors | met |
| Miss with the reference 0.3 T early and late / aligned (sel_gen) | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | transistors | met |
| Detector offset after calibration (pd) | <= 1.0 ps | 0.025 | -0.354 | 0.688 | transistors | met |
| Detector trim code found (pd) | not 0 or 31 | 15 | 18 | 13 | transistors | met |
| Step of a fine-step request against an acquisition packet, lesser of up and down (cp, own row, local run of commit 9d34a26) | >= 0.5 packets | 1.018 | 1.010 | 1.018 | transistors, with the pump controls of the logic in Icarus | met |

The closed transistor run with the logic's lock detector costs more than the 30 minutes a corner at which the specification's two-run fallback applies, so the loop bench makes the fallback's two runs in its place (datasheet, section 4.1). The settling run has the ring stage and both dividers as behavioural models fitted at the corner to lean transistor runs that the bench makes, every other block in transistors and the logic's lock detector in the deck through XSPICE `d_cosim`; it starts 10 to 20 ps of error a cycle from lock and runs until the logic changes the gear and 16 tracking cycles follow, or to 64 reference edges. The transistor run is the whole core in transistors for 20 cycles, started where the settling run ended (fine voltage, the reference's lateness, gear), and the loop's rows of locked cycles, static error, spur and power come from it. No corner locks. In every transistor run each cycle held 16 output periods without a miss and the decisions followed the reference's lateness against the ring's own edge, but 20 of 21 were early: the open-loop sweep puts the detector's null where the injected edge is 20 to 23 ps ahead of the ring's own (22.6 ps at tt, 19.9 at ff, beyond 18.6 at ss), the injection's offset of the design review's finding R23, outside the 10 ps lock window. At ss the logic never changed the gear within the settling run's 64 edges while the error still moved, so the transistor run started there in the acquisition gear. The sweep now voids a run only for a move ahead of the window of a crossing that its figures read (at most 0.1 ps, each limit stated with its reason in `cirmo/sweep.py`), prints each move beside the figures, and injects the points at -T/8 and +T/8 last, so every corner has its null, shift, slope and trim shift or a reason from the circuit (datasheet, section 4.5; the runt at ss came from the point at -T/8, design-failure note `doc/failures/sweep-ss-runt.md`). `make sweep-floor` shows the numerical floor of those comparisons (0.004 to 0.032 ps with two forced steps at tt). The loop's rows have had three recorded attempts; the plan's fourth, the window that closes behind the injected edge and the calibration of the detector's trim by skipped injections, is not built. The plots `doc/plots/settling_CORNER.png`, `transistor_CORNER.png`, `agreement_tt.png` and `agreement_ff.png` come from the loop bench in the CI run, and `closed_tt.png` and `closed_ff.png` from the closed runs of `make loop-closed` (datasheet, section 4.1, with their figures and failures), all drawn by `cirmo/plots.py`. The full injection grid at 175 and 275 MHz (`make sweep`) is in the datasheet, section 4.6. Rows that are not met stand in `signoff/pending` with their best figures and attempt counts.

The loop model (`cirmo/model.py`) runs the core edge by edge and reference cycle by reference cycle, and the model bench fits it at each corner to lean block runs of its own: the ring on eight probes, the pump's packets in both gears, the detector's offset after its trim search, and noise estimates of the ring (24 charge kicks and `.noise` at 12 bias points), the detector, the reference path and the fine input. Its injection is ideal, because the injection's figures need the whole core, which only the loop bench runs, so its lock time leaves out the slew to the transistors' null (pending `model-injection`). The model's jitter is dominated by the ring's own noise, about 2.2 ps accumulated over the 16 periods between injections against the plan's 0.8 ps, and the fine input's, 0.5 to 0.9 ps against 0.3 ps; the datasheet, section 4.7, gives the equations, the fitted figures, the noise by source and the 15 named cases of `tests/cases/model_cases.toml`, every one of which passed at every corner in the CI run, the two of 10^6 locked cycles with longest runs of 13 to 19 equal decisions against the 29 that end lock. The phase noise by source at tt is `doc/plots/phase_noise_tt.png`, drawn by `cirmo/plots.py`, which the model bench calls. One run of 100,000 reference cycles (1.63 million ring edges) took 2.2 s of CPU on this machine once numba had compiled the kernel, and 4.4 s with its spectrum, while a CI run of the project was using the machine.

The control logic `cirmo_ctrl` (`rtl/`) runs the start-up sequence of the loop model in three clock domains (reference, prescaled output and bus), with a synchroniser on every crossing, and its registers answer on the APB with or without a reference. The datasheet, section 5, gives its sequence, ports and register map. The logic bench drives it in Icarus through cocotb with the analog core played by the loop model on the parameter files that the model bench's fit wrote at tt, ss and ff (`tests/cases/model_CORNER.toml`, from `make model-parameters`), over 23 named cases in `tests/cases/logic_cases.toml`: cold starts at three frequencies on each parameter set, a search that cannot land, the worst residual of the search at the range ends, a false lock, reference losses in lock, in the search and from power-on, a reset in the search, every register in every state, and relock after a phase jump. Its figures above come from the CI run and equal those of the local `make logic` and `make logic_reset` runs of commit 311dbfb. The logic's lock detector also runs inside the loop bench's settling run, through XSPICE `d_cosim` with Icarus, so the gear changes when the logic has seen 32 clean cycles with 8 to 24 early decisions. The logic registers `early` and `miss` on the falling edge of `ref_clk` (`cirmo_capture`), where they are steady, and the own row `logic_input_margin` gives their least distance from that edge in the loop bench's runs. Loss of lock on equal decisions takes 29 in a row, chosen from the locked model's statistics (`make lock-statistics`) for a false-loss rate below one in 10^9 reference cycles, in the model and in `rtl/cirmo_lock.sv`; the model's cases of 10^6 locked cycles at 175 and 275 MHz show no loss at any corner, and the model's and the logic bench's lock times count a cycle as locked only with the mean error of 16 cycles within the 10 ps lock window.

Three faults are planted. `faults/miss_strobe_at_opening.patch` clocks the select generator's miss flop with the opening strobe, and the row `miss_flag_aligned` must fail on the patched copy. `faults/acquisition_gate_without_boost.patch` draws the pump's up acquisition gate without boost, so the tracking gear's up packets carry the acquisition leg and the model bench's `lock_time` must fail; on the patched copy in the CI run of commit e259cbf it printed 7.73 us at tt, 9.58 at ss and 8.01 at ff. `faults/search_keeps_farther_code.patch` turns the band comparison's test round in the logic, so it keeps the farther code, and the row `logic_bench` must fail; on a patched copy it failed 11 cases.

## 2 Simulation time

The whole core holds 775 transistor instances (counted over the netlists). In the CI run of commit 92c4d83 a time point of its transient cost 13.6 to 15.1 ms of CPU in the loop bench's closed runs (130,587 to 173,650 time points at a largest step of 1.5 ps), 35 to 44 s a reference edge, so a closed run of 48 to 64 reference edges took 2,109 to 2,495 s a corner, above the 30 minutes at which the specification's two-run fallback applies; the loop bench makes the fallback's two runs in its place. Every bench runs at most `OMP_NUM_THREADS` ngspice processes at once, which signoff sets for each bench.

The whole CI run of commit e45bce1 (`.ci/run` on a clean clone with an empty HOME, 8 cores, on a machine that ran nothing else) took 5,038 s of wall time and 17,213 s (4.78 hours) of CPU (user plus system of every process it started, read by `/usr/bin/time`), against the plan's 3 hours, so the budget stands in `signoff/pending` (key `ci-cpu`); on two cores 17,213 s comes to about 143 minutes if the runs pack evenly, above CI's 120. The loop bench took 4,435, 4,475 and 4,192 s of CPU at tt, ss and ff, against 2,400 s a corner: band search, bias and calibration 339 to 344 s, open-loop sweep 1,168 to 1,223 s, fits of the behavioural stage and dividers 119 to 141 s, the settling part 1,503 to 1,907 s (its run 135,872 to 180,888 time points for 48 to 64 reference edges, 9.8 to 10.5 ms a point), the transistor part 934 to 972 s (21 reference edges of the whole core with its start runs) and the model 0 to 31 s. The fallback does not bring the bench under its budget, because the settling run needs as many cycles as the closed run at about 70% of the whole core's cost a time point and the transistor run adds 21 edges of the whole core (datasheet, section 6; design-failure note `doc/failures/loop-fallback-cost.md`). The model bench took 178, 181 and 177 s a corner, and its planted fault runs it again at the three corners; the three planted faults' reruns took 502 s of wall time, and the 854 tests 23 s. The block benches, the logic bench, the reset test, the faults' reruns, the tests and the set-up of the Python environment took the remaining 3,575 s of CPU, which was not measured bench by bench, so whether the other benches stay within their 1,000 s together is not known.

The whole CI run of commit e259cbf, the same benches with the cp bench's requests run added, took 5,377 s of wall time and 19,997 s (5.55 hours) of CPU on a machine of the same kind with 8 cores that ran nothing else, about 167 minutes on two cores if the runs pack evenly. In it the loop bench took 4,778, 4,815 and 4,618 s of CPU at tt, ss and ff (open-loop sweep 1,598 to 1,671 s, settling part 1,395 to 1,783 s, transistor part 867 to 940 s), the model bench 220, 225 and 222 s, the faults' reruns 488 s of wall time and the 913 tests 28 s; the cp bench took 568 s of CPU for the three corners in its local run of commit 9d34a26.

## 3 Set-up

The project needs ngspice 45 with OSDI and XSPICE, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog 13, Verilator, Yosys with `read_slang`, GNU make, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Every command below builds the Python environment (`.venv`, with numpy, scipy, numba, matplotlib, pytest and cocotb from PyPI) when it is missing. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make loop` | Main job: the loop bench at typical, which calibrates the detector in the core, makes the open-loop injection sweep, fits the behavioural ring stage and dividers at the corner, makes the settling run (behavioural ring and dividers, every other block in transistors, the logic's lock detector through `d_cosim`) and the transistor run of the whole core started in lock where the settling run ended, compares the model with both, and copies their plots to `doc/plots/` whenever the bench drew them |
| `make loop-closed` | The closed transistor run of the whole core from 10 to 20 ps of error a cycle with the logic's lock detector, which the two runs stand in for, outside CI; its plot goes to `doc/plots/closed_CORNER.png` |
| `make model` | The model bench at one corner (lean block runs, fit, jitter, bandwidth and the named cases), which copies its phase-noise plot to `doc/plots/phase_noise_CORNER.png` |
| `make model-parameters` | The model bench at tt, ss and ff, each fitted parameter file copied to `tests/cases/model_CORNER.toml` |
| `make logic` | The logic bench: lint and synthesis of `rtl/`, then cocotb cases of `cirmo_ctrl` in Icarus around the loop model |
| `make logic_reset` | The reset test of `cirmo_ctrl` in Icarus |
| `make test` | Passes the tests of the measurement code |
| `make sweep` | The full injection grid at 175 and 275 MHz outside CI, written to `build/sweep/CORNER` |
| `make sweep-floor` | The sweep's numerical floor outside CI: the 250 MHz run with the window held closed against the same run with an unconnected source that sets breakpoints of its own |
| `make lock-statistics` | The runs of equal decisions in the locked model at every corner and 175, 250 and 275 MHz, with the fitted tail from which the loss-of-lock run length comes |
| `make ring` | One block bench at one corner, likewise `divider`, `sel_gen`, `pd` and `cp` |
| `make signoff` | The whole sign-off, as CI runs it |

`CORNER=ss` (or `ff`) selects another corner for `loop`, `loop-closed`, `model`, `sweep`, `sweep-floor` and the block benches. CI (`.ci/run`) installs make and the venv module where they are missing, runs `make test` and then `signoff run` on every configuration in `signoff/`, with a scratch HOME when HOME is empty.

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | The eleven leaf blocks, one subcircuit a file |
| `core/` | The assemblies `ring.sp` and `cirmo_core.sp` |
| `benches/` | Block benches, the model bench, the loop bench and the full injection sweep; `fine_controls_tb.sv` logs the fine step's pump controls in Icarus for the cp bench; `standins/` holds the behavioural stand-ins of the first closed loop |
| `rtl/` | The control logic `cirmo_ctrl` in SystemVerilog, one module a file |
| `cirmo/` | Runner, deck builders, measurements, noise estimates, the loop model with its cases and plots, the model core of the logic bench and the RTL checks, in Python |
| `tests/` | pytest cases of the measurements and the model; `logic/` holds the cocotb bench and the Icarus testbenches of the logic; `cases/` holds the inputs written here, among them the model's and the logic's named cases and the model's parameter files |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review record, datasheet, design-failure notes and plots |
| `faults/` | Planted faults, each a patch that signoff applies to a copy |
