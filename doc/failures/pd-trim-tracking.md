# pd: trim range moved with the corner

## 1 What failed

With ideal capacitors as the trim load, the step was 0.18 ps at ff and 0.39 ps at ss, and the range at ff ended at +0.9 ps, short of the 2.5 ps of random offset that it must cover. A later try with 40 nm data switches moved the centre of the range by 7 ps more at ss than at tt.

## 2 Cause

The ideal capacitors scale with cscale (0.8 at ff, 1.2 at ss) on top of the drive strength of the corner, while the data lag follows only the devices. The long switches made the data lag grow much faster than the clock delay at the slow corner.

## 3 Fix

The trim is a binary bank of pmos gates on the clock node with the trim bit on source and drain (4 to 64 fins), and the data switches are 25 nm long. Clock and data delay then track, and the measured range at code 0 and code 31 is given in the bench results.
