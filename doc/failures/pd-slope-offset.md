# pd: calibration and run mode disagree (open)

## 1 What fails

The calibration search ends at code 0 at tt, although the run-mode timing offset at code 16 is below 1 ps. Calibration and run mode do not null at the same code, so the trim cannot remove the offset that the ring edge sees.

## 2 Cause

The decision instant of the detector depends on the slope of its data edge. In calibration the data is the reference edge (about 15 ps, full swing), while in run mode it is the starved ring edge (about 100 ps, 0.08 to 0.69 V). The difference was measured in run mode by driving fbp and fbn once with the starved driver of the bench and once with a fast full-swing driver, at code 0 and tt.

The table below gives the measured offsets.

| Data switches | Slow fb edge (ps) | Fast fb edge (ps) | Difference (ps) |
|---|---|---|---|
| 1 fin, 25 nm | -3.6 | +8.6 | 12.1 |
| 2 fins, 20 nm | +6.4 | +12.9 | 6.6 |

The RC of the data switch and replica mux delays a ramp by its full time constant but a fast step by only 0.69 of it, which explains why the weaker switch doubles the difference. The rest is most likely the unbuffered replica clock, which turns the tail on gradually, so that the comparator weighs a ramp and a step at different instants.

## 3 What was tried

A two-stage inverter buffer between the data replica and the input pair made the difference 26 ps, because a single-ended inverter switches at its own threshold on a ring edge whose common mode sits above mid-rail. It was removed.

## 4 What remains

Stronger data switches reduce the difference but leave the clock too late for the trim range. A fix must give the calibration edge the shape of the ring edge, or give the comparator a decision instant that does not depend on slope (a sharp buffered clock with a matched delay in the data path).
