# pd: control levels above the ramping supply

## 1 What failed

With two calibration gates in series, the first calibration run at ff stopped at the transient operating point, with node voltages growing past 1e35 V.

## 2 Cause

The bench held cal_en and the trim bits at the full supply from time zero, while vdd ramped from zero. The gates of the calibration switches were then driven far above their own supply, and the source and drain of every trim device with a high bit sat above its n-well.

## 3 Fix

The bench ramps every control level with the supply over the same 200 ps, as the logic that drives them would (the loop deck does the same). The run at ff then completes.

The power-up also left a trace in the run-mode offset at ff. The first-cut detector gave +2.75 ps at code 16 with the controls held at the supply and +0.81 ps with the ramped controls, with the same fb-to-reference times at each bisection step and no node more than 2 mV apart at 0.95 ns. A finer time step (0.5 ps) gave +2.43 ps and +0.80 ps, so the shift is not numerical. The cause was not isolated. The tt figure was the same in both benches (+0.87 ps).
