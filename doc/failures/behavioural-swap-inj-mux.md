# Swap of inj_mux: ring too slow for the fine span

## 1 Failure

With the transistor inj_mux in place of its stand-in, the open-loop search at code 16 found that 4.0 GHz needed vfine = 0.542 V, above the 0.20 to 0.50 V span, so the closed loop was not run.

## 2 Cause

The stand-in mux drove its output through 500 Ohm, and the stand-in delay_cell loaded it with 0.4 fF. The transistor pass gates have about 2.5 kOhm of on resistance, so behind them the same stand-in stage was much slower. The transistor delay_cell presents 2.0 fF on each input at tt (measured as the 63% time behind 10 kOhm), which the stand-in did not model either.

## 3 Fix

The stand-in delay_cell now loads each input with 2.0 fF, the stand-in mux drives through 2.5 kOhm with 0.5 fF of output load, and the ramp capacitance was retuned for 4.0 GHz near mid fine (6.9 fF after the later bias refit). The inj_mux swap then finds 4.0 GHz at vfine = 0.450 V and locks (31 locked reference cycles at tt, mean error -1.1 ps over the last 16 cycles). The transistor mux is still about 3% slower than its stand-in at equal vfine, and it moves the lock point by about -2 ps, because the stand-in detector compares fbp and refp without the replica paths.
