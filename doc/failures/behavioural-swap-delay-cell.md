# Swap of delay_cell: wrong band, then a static error of 23 ps

## 1 Failure

The delay_cell swap failed twice at tt. First, at code 16 the transistor ring behind the stand-in mux and bias ran at 4.74 GHz at vfine = 0.30 V and 4.90 GHz at 0.40 V, so 4.0 GHz needed vfine = -0.77 V and no closed loop was run. Second, with the band searched first (code 7, 4.0 GHz at vfine = 0.377 V), the loop ran but settled with the detector balanced (early alternating) at an injected-edge error of +23.4 ps. No cycle met |e| <= 10 ps, so locked_refs = 0.

## 2 Cause

The transistor stage carries 12 base units at l=160n and reaches 4.0 GHz near code 7 with the bias levels of the transistor bias, while the stand-in stage was tuned to 4.0 GHz at code 16. The static error comes from the levels of the transistor ring. Its outputs swing from 0.15 V (the starved tail) to 0.70 V, while refp swings from 0 to 0.70 V with 11 ps edges. At the detector's balance point the ring's own fbp edge and the reference edge cross together, but the reference edge starts 0.15 V lower and is much steeper, so the stage after the mux switches at a different time for the injected edge than for the ring's own edge. The injected I edge then lands 23 ps away from the straight-line prediction, and nothing in the detector sees this term (its calibration puts the reference through its own data replica and never through a ring stage).

## 3 Fix

The bench now searches the band at mid fine before it looks for the fine input (`--search-band`), as the logic will, so the swap order no longer assumes code 16. The static error is a property of the transistor ring and not of a stand-in, so it is reported to the integrator and the block is left unchanged. A run with the transistor bias, delay_cell, inj_mux and ref_buf together (code 15, 4.0 GHz at vfine = 0.325 V, gear after a trapezoidal stop) did not settle either. It missed windows on most cycles and counted 9, 15 and 17 output periods in some reference cycles, so the ring lost or gained edges. The likely cause is that the stand-in output buffers and sel_gen slice the 0.15 to 0.70 V ring at vdd/2 and not at its mid swing (0.425 V), which shifts the window, but this was not confirmed.
