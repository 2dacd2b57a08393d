# Detector bench: CPU time

## 1 Cost

The pd bench runs, at a corner, five calibration steps of the trim search (13.6 ns each, one settling and three counted reference cycles, about 7,470 points), one lead run, a bisection of the run-mode offset at codes 16, 0 and 31 and at the code that the search finds, and two input-load runs. Each bisection took 10 runs from power-up to 1.6 ns (about 885 points): the ends of a 60 ps bracket and 8 rounds. Every deck holds 166 BSIM-CMG instances and takes the gear rule at a largest step of 2 ps. The calibration steps took half of the points and the 41 run-mode runs the other half.

## 2 Fix

Each run-mode offset is now searched on the grid of the same bisection (60 ps over 256 steps of 0.234 ps), from a bracket around a guess. The bracket doubles outwards until its low end is early and its high end late, and a turn outside the 60 ps bracket fails as before. A decision that turns once therefore ends on the same pair of grid points, and the figure comes from the same two runs. Code 16 starts 32 steps either side of the unshifted feedback edge, codes 0 and 31 start 16 steps either side of code 16's turn, and the found code 4 steps either side of the line through the turns of codes 0 and 31. On commit e3e7c96 those turns lay up to 6.4, 3.3 and 0.4 ps from these guesses (code 16 at ss, code 31 at tt, code 13 at ff), and in the runs after the change no bracket had to widen. A bisection now takes 8, 7, 7 and 5 runs, 27 in place of 40.

## 3 Figures and cost

Each run is `PATH=$PWD/.venv/bin:$PATH OMP_NUM_THREADS=1 signoff sim signoff/cirmo.toml pd --corner CORNER` under `/usr/bin/time`, on commit e3e7c96 (before) and d69dff1 (after), transistors. Every figure printed before and after is given in the table below.

| Figure | tt | ss | ff |
|---|---|---|---|
| offset_before_ps | 0.259659 | -0.858412 | 1.12373 |
| offset_after_ps | 0.0246935 | -0.35419 | 0.688192 |
| offset_after_abs_ps (row detector_residual, at most 1.0) | 0.0246935 | 0.35419 | 0.688192 |
| trim_code | 15 | 18 | 13 |
| trim_end (row detector_trim_end, at most 0) | 0 | 0 | 0 |
| trim_step_ps | 0.19738 | 0.211134 | 0.169666 |
| trim_range_low_ps | -2.79856 | -4.55724 | -1.50713 |
| trim_range_high_ps | 3.32022 | 1.98793 | 3.75252 |
| ref_edge_trim_shift_ps, before | -6.50142e-05 | -1.50753e-05 | 0.00196189 |
| ref_edge_trim_shift_ps, after | -6.49892e-05 | 1.92301e-05 | -0.00210404 |
| fb_cap_run_ff | 1.39715 | 1.2917 | 1.56856 |
| fb_cap_cal_ff | 1.40191 | 1.29001 | 1.58726 |
| fb_load_change_pct | 0.340742 | -0.130484 | 1.19221 |
| ref_cap_imbalance_ff | 0.000266402 | 0.00759841 | -0.000179919 |

Every figure is the same to its last digit but ref_edge_trim_shift_ps, the median of the reference edge over the runs of code 31 less that over the runs of code 0. The runs differ, so the medians differ, by at most 0.0041 ps, against the 0.1 ps that a time may move.

The cost before and after is given in the table below. Points and Newton iterations are those of every deck of the bench, each run again alone with `rusage all`. Other simulations shared the machine, so the CPU seconds carry about ±25%, and the tt run after the change took more CPU than the one before on fewer iterations.

| Corner | Runs | Points | Iterations | CPU (user and system) |
|---|---|---|---|---|
| tt before | 48 | 76,301 | 235,156 | 149.4 s |
| tt after | 35 | 64,737 | 199,115 | 162.0 s |
| ss before | 48 | 76,349 | 235,154 | 171.3 s |
| ss after | 35 | 64,843 | 199,366 | 130.2 s |
| ff before | 48 | 76,238 | 234,799 | 141.3 s |
| ff after | 35 | 64,712 | 198,987 | 139.6 s |

## 4 What was left

- The step stays at 2 ps. At tt the calibration step at code 16 read late, early, early, early at 2 ps and late in every cycle at 1 ps, and also at 2 and 4 ps with `chgtol` at 10 aC. The whole search run at 1 ps ends on code 16, where the bench's ends on 15. The bench's trim code at tt therefore rests on its step, and was not mended here. A largest step of 4 ps stopped on its time step at 1 ns.
- The decisions are still read 500 ps after each reference edge. The latch resolved up to 262 ps after the edge in a calibration step (tt) and up to 162 ps in run mode (ss), so an earlier read would save about 5% of the points and could read a latch that has not resolved.
- The five calibration steps are half of the cost. Each needs its settling and three counted reference cycles, and each step's code follows from the one before.

The bench therefore keeps about 85% of its Newton iterations, and is not halved.
