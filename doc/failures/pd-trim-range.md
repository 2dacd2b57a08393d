# pd: trim could not reach zero offset

## 1 What failed

The first cut buffered the replica clock through two inverters and trimmed it with switched capacitors between them. At tt the timing offset ran from +11.1 ps at code 0 to +24.3 ps at code 31, so the calibration search ended at code 0 with 11 ps left.

## 2 Cause

The two inverters and the comparator aperture delayed the decision by about 23 ps after the reference edge, while the data path (switch and replica mux into the input pair) lagged the ring edge by only 12 ps.

## 3 Fix

The replica output now clocks the comparator directly, and the trim loads that node. The data switches were cut to one fin of 25 nm, which lengthens the data lag and lightens the load on the ring. In run mode, the offset at code 16 is then +0.9 ps at tt, -0.2 ps at ss and +2.7 ps at ff. The calibration search then still ended at code 0, until the calibration switch was changed as described in the note on the slope offset.
