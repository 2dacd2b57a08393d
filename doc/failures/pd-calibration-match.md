# pd: calibration and run mode apart after the clock change

## 1 What failed

With the private clock leg and the calibration switch of two 30 nm gates, the pd bench's search ended at codes 23, 29 and 19 at tt, ss and ff. The run-mode offset at those codes was +1.67, +1.53 and +1.77 ps, above the residual limit of 1.0 ps, while the run-mode null lay near codes 14, 22 and 9.

## 2 Cause

Calibration nulled about 1.7 ps later than run mode at every corner. The shift is the same at all three corners, so it comes from the new clock edge and trim bank and not from a switch that tracks the corners badly. The comparator's dependence on the slope of its data edge, which the calibration switch was sized to cancel, changed with the clock edge. The mechanism was not isolated further.

## 3 Fix

The calibration gates are 26 nm long, and the parking copies with them. At tt, 26 nm and 23 nm gave codes 15 and 9 against the run-mode null near code 14. With 26 nm the pd bench of commit e95cfd5 found codes 15, 18 and 13, which leave +0.02, -0.35 and +0.69 ps at tt, ss and ff. The match now spreads more over the corners than with 30 nm (ss calibrates early and ff late), which the mismatch run of the detector must take into account.
