# pd: calibration and run mode disagree

## 1 What failed

The calibration search ended at code 0 at tt, ss and ff, although the run-mode timing offset at code 16 was below 3 ps at every corner. Calibration and run mode did not null at the same code, so the trim could not remove the offset that the ring edge sees.

## 2 Cause

The decision instant of the detector depends on the slope of its data edge. In calibration the data is the reference edge (about 15 ps, full swing), while in run mode it is the starved ring edge (about 100 ps, 0.08 to 0.69 V). The difference was measured in run mode at code 0 and tt by driving fbp and fbn once with the starved driver of the bench and once with a fast full-swing driver.

The table below gives the measured offsets.

| Detector | Slow fb edge (ps) | Fast fb edge (ps) | Difference (ps) |
|---|---|---|---|
| First cut, clock straight from the replica | -3.6 | +8.6 | 12.1 |
| Clock buffered by one inverter, trim before it | -1.3 | +10.6 | 12.0 |

A sharp buffered clock leaves the difference unchanged, so the slope dependence sits in the data path and not in the aperture. The run switch (one fin, 25 nm) delays the slow edge to dp by 21.4 ps and the fast edge by 14.3 ps, because an RC delays a ramp by its full time constant but a step by only 0.69 of it. The other 4.7 ps come from the response of the input pair to the edge shape.

## 3 What was tried

A copy of a ring stage (inj_mux and delay_cell from the reference) in the calibration input gives the right edge shape, but its delay of one stage is then present in calibration only. Matching it in the clock path in both modes moves the run-mode null by that stage delay (a quarter of the ring period), and a clock path that differs between the modes is not calibrated. It was not built.

A single long calibration switch was swept at tt. The table below gives the calibration null at code 0 as a data delay, against a run-mode offset of -3.6 ps at the same code.

| Calibration switch | Calibration null (ps) |
|---|---|
| 1 fin, 25 nm | +11.7 |
| 1 fin, 70 nm | +3.9 |
| 1 fin, 120 nm | -6.1 |

At 105 nm the search found codes 18, 26 and 8 at tt, ss and ff, with run-mode offsets of +1.3, +2.4 and -1.0 ps. The long gate slows much more at ss than the 25 nm run switch, so the spread over the corners was 3.4 ps.

## 4 Fix

The calibration switch is two 30 nm gates of one fin in series. The sharp reference edge then reaches the comparator late and slow enough that calibration and run mode null at the same code, and the short gates track the run switch over the corners. The parking dummy carries the same stacked switch, so the load on fbp and fbn is unchanged. A search over two reference cycles found codes 12, 14 and 10 at tt, ss and ff, with run-mode offsets of -0.2, -0.8 and -0.6 ps at those codes. The figures of the full bench are in its results.

The match relies on the slope of the ring edge at fbp and fbn. A ring edge much faster or slower than about 100 ps moves the run-mode null away from the calibrated code.
