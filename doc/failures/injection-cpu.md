# Injection bench: CPU time per corner (open)

## 1 Runs of the bench

The injection bench takes its three figures from whole-core transients with the loop open, at a largest step of 2 ps. Every core run starts from power-up with uic, so each one spends 1 ns of start-up and one reference cycle of alignment ahead of its first window. The runs that the bench makes at one corner are listed below.

| Run | Runs | Length | Gives |
|---|---|---|---|
| Ring probe on the tuning deck | 18 (21 before) | 3.2 ns | band code and fine voltage |
| Bias settling, bias and pump only | 3 | 150 ns | settled bias nodes |
| Window, trim code 0, reference held low | 3 | 1 ns + 16.75 periods + 0.25 ns | period, reference delay, replaced edge with the window open |
| Window, trim code 31, 4.0 GHz | 1 | as above | replaced edge at trim code 31 |
| Window closed (injection off), trim code 0 | 3 | half a period past the replaced edge | window_load_shift_ps |
| Lead injection, trim code 31, 4.0 GHz | 1 | lead reference edge + 0.25 ns | trim_shift_ps |
| Transfer, lead and nine counted injections | 3 | 1 ns + 10 reference cycles + 0.25 ns | transfer_slope, lead at trim code 0 |

The three band searches share their ring probes, since every search starts at code 16 at mid fine. Each core deck keeps only its 14 measured nodes and solves with KLU. Neither moves a time point, and on the 4.4 GHz window-closed deck KLU moved no feedback edge by more than 0.03 fs. The closed runs start after the window runs and stop half a period past the replaced edge instead of 0.25 ns after the window. The 4.0 GHz transfer runs first, so trim_shift_ps is printed with it, and every figure is printed once it is known. With one process at a time the bench writes the CPU time of each core run to core_runs.csv.

## 2 Cost before and after

Both runs were made at tt on the circuits of commit 8ebd41a, in a worktree of that commit, through `cirmo.loopdeck.local_corner` with OMP_NUM_THREADS=1 and the corner handed to `python3 -m benches.injection` in the variables that signoff sets, under `/usr/bin/time`. The before run used the bench of commit 8ebd41a. The after run used the bench of commit db35554, with its ring probe on the tuning deck of commit 8ebd41a (`tuning.ring_body`), which commit 2821c1f later moved to `cirmo.benchdeck`. The costs by part are given in the table below. Before, each part is the wall time of its run folders, which sum to within 3 s of the run's CPU time. After, each part is the CPU time from core_runs.csv and the bench's `cpu_*_s` figures.

| Part | CPU before | CPU after |
|---|---|---|
| Ring probes | 144.5 s (21 runs) | 92.7 s (18 runs) |
| Bias settling | 78.5 s | 60.3 s |
| Window runs, trim code 0 | 209.5 s | 147.5 s |
| Window run, trim code 31 | 65.7 s | 45.5 s |
| Window-closed runs | 205.9 s | 153.3 s |
| Lead injection, trim code 31 | 45.2 s | 53.2 s |
| Transfer runs (69,396 points) | 1350.0 s | 1115.6 s |
| Whole bench (user and system) | 2101.7 s, 35.0 min wall | 1670.5 s, 27.8 min wall |

The bias and ring decks are the same in both runs, yet they took 23% and 25% less CPU time a run in the after run, so the machine's load moved the CPU time of a point by about as much as the changes did. The transfer runs took 19.5 ms a point before and 16.1 ms after. The bench does not reach 12 minutes a corner.

## 3 Figures

The figures of both runs are compared in the table below. The 2.8 GHz transfer slipped in both runs (8 output periods ahead of the +8 ps injection), so neither gave transfer_slope.

| Figure | Before | After |
|---|---|---|
| transfer_slope_4g0 | -0.281232 | -0.281232 |
| transfer_slope_4g4 | -0.21734 | -0.21734 |
| transfer_slope | none | none |
| window_load_shift_2g8_ps | 122.219 | 122.44 |
| window_load_shift_4g0_ps | -5.78829 | -5.84492 |
| window_load_shift_4g4_ps | -4.65494 | -4.62301 |
| trim_shift_ps | 0.00321898 | 0.00321879 |

The after run's closed runs placed the fall of the alignment pulse from the measured period, while the window runs place it from the nominal one, so the closed deck was no longer the window deck with injection off. Commit db35554 places it from the nominal period as the window runs do. The three closed decks of the after run, run again with that pulse, gave 122.22, -5.7883 and -4.65493 ps against the after run's window runs (60.1, 46.6 and 46.6 s of CPU).

## 4 Limit

The transfer runs set the bound. Each counted injection needs the 15 free-running I edges ahead of it for its error, and the window opens once in 16 ring periods, so the lead and nine counted injections take ten reference cycles at each frequency (137.8 ns and 69,396 points for the three). At 16 to 20 ms a point that is 1110 to 1390 s before any other run, against the 720 s aimed at.

The following were considered and not made, because each changes a figure.

- The window run cannot be the head of the transfer run. The lead reference edge comes 42 ps (the reference delay) before the replaced edge that places it.
- Dropping the lead injection, or an earlier alignment edge, changes every counted error, since each reference edge is placed from the one before it and the injection moves the ring by the transfer slope.
- The closed edge and the open edge are the same edge of two transients. An edge predicted from the free-running edges is a different measure.
- A trim change inside the transfer run lands that lead at a different error. At -0.28 ps/ps, 1 ps of error moves the delay by about the 0.3 ps of the row.
- A larger step eases the accuracy of every figure.

## 5 Runs

- Before: `/usr/bin/time -v python runs/local.py tt runs/before_tt` in the worktree, bench of commit 8ebd41a.
- After: the same command into runs/after_tt, bench of commit db35554 as described in section 2.
- KLU check: the before run's 4.4 GHz window-closed deck with `.options klu` and `.save` added, 2572 points as before, 36.2 s of CPU.
- Closed decks again: the after run's three closed decks with the nominal alignment pulse.
