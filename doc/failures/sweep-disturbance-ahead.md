# Sweep: the window's enable moves the stage-1 crossing ahead of the window

## 1 Failure

The open-loop sweep fails a frequency's run when a feedback or stage-1 crossing between the alignment edge and the first window opening moves against the run with the window held closed. The limit was 0.1 ps. Commit bc15b37 raised it to 0.5 ps on the ground that two runs with different breakpoints differ by 0.1 to 0.2 ps at the 1.5 ps step. No run had shown that. With 0.5 ps the CI run of commit 7e2a2e7 printed moves of 0.05 to 0.19 ps (`moved_ahead_<f>_ps`) and took every such run as valid.

## 2 Runs

The diagnostic runs were local, at tt and ff, at 250 MHz, on the circuits of commit 4c076f4. They used the sweep's own decks (`cirmo.sweep.open_setting`, the band from `tuning.search`, the bias from `loopdeck.settle_bias`) and the trim code of the CI run's calibration (21 at tt, 19 at ff), from a script outside the project. Each run is compared with the bench's run with the window held closed (`inj_en` low), over the span from the alignment edge to the first sel rise of the lead run.

| Run against the closed run | tt feedback | tt stage 1 | ff feedback | ff stage 1 |
|---|---|---|---|---|
| closed run with a stop time 0.37 ns later | 0.0000 ps | 0.0000 ps | 0.0000 ps | 0.0000 ps |
| `inj_en` high, alignment pulse alone | 0.021 ps | 0.162 ps | 0.004 ps | 0.077 ps |
| the bench's lead run | 0.021 ps | 0.162 ps | 0.004 ps | 0.077 ps |
| closed run at a 1 ps step | 2.51 ps | 2.47 ps | 3.72 ps | 3.75 ps |

## 3 Cause

Runs that differ only numerically at the same step agree to the last digit, so the 0.1 to 0.2 ps is not numerical noise. The move comes with the window's enable alone, with no reference edge beyond the alignment pulse: with `inj_en` high a stage-1 crossing ahead of the window moves by 0.16 ps at tt and 0.08 ps at ff, and the feedback crossings that set the placement move by 0.02 ps or less. Which crossing moves and which part of the enable path moves it (the select drivers starting to switch before sel reaches mid-supply, or the gating of the select generator) has not been traced. The last row shows why the step must stay the same in every run that is compared: the free-running ring drifts by 2.5 to 3.7 ps over the 4 to 5 ns ahead of the window between the two steps.

## 4 Fix

The limit is back at 0.1 ps, and the test that plants a 0.3 ps move fails the run again. A run that the window's enable disturbs by more than that gives no figure, and its reason names the move. Those rows stand unmeasured in `signoff/pending`. Still open: finding the path by which the enable reaches stage 1 ahead of the opening. It belongs with the window's shift of the feedback edge (design review R19), and it is mended in the circuit, not in the bench.
