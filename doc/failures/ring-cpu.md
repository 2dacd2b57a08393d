# Ring bench: CPU time

## 1 Cost

The ring bench of commit e3e7c96 made three code-stepped sweeps, one a fine level, each 59.7 ns long at a largest step of 2 ps, and a quadrature run of 9 ns at 0.5 ps. Every run sits at its largest step for almost all of its points. Every run holds the same 266 BSIM-CMG instances, and device evaluation (the matrix load) took 93% of the analysis time of a 6 ns run of the deck, so the cost follows the simulated time over the step. The quadrature run gave 17% of the points for 5% of the simulated time. Each sweep segment held 0.4 ns of settling and three periods of a floor frequency, which lies 1.50 to 1.65 times below the bands at 0.20 V at tt, 1.33 to 1.43 times at ss and 1.71 to 1.94 times at ff.

## 2 Changes

The bench of commit b7e4a3f differs from the bench of commit e3e7c96 in the following points.

- Edges are placed on the cubic through the four samples around each crossing (`ring_measure.crossings`). Against the edges of a 0.5 ps run at tt, a straight line between samples 2 ps apart misplaced an edge by up to 0.15 ps (0.34 ps at 3 ps), and the cubic by 0.003 ps (0.016 ps).
- A segment's period is taken on whichever of the four phases (I and Q, rising and falling) has the first edge after the settling (`ring_measure.segment_period`), with the same drift and swing checks over all of that phase's whole periods in the segment. The Q swing is checked as well as the I swing. A segment therefore holds its settling and 2.25 periods of a bound instead of three.
- The fine levels run in turn from 0.20 V. The 0.20 V segments are sized from the floor as before, and the 0.35 and 0.50 V segments from the periods measured at the level below, 2% longer, since frequency rises with vfine in every band. A band that did not rise would leave its segment short of periods, which fails the bench.
- Each code settles for 0.6 ns instead of 0.4 ns, and the sweep step is 2.2 ps (section 3).
- The quadrature run takes 7 ns at 2.8 ps, with the same 4 ns of settling, and its power is averaged between the first and the last I edge after the settling.
- Each deck saves only its five measured vectors (`.save`). The replayed decks wrote the same data with and without it.

## 3 A first attempt that moved figures

Commit e4019d7 kept 0.4 ns of settling and took a 2.8 ps step for the sweep, which moved the period of the fastest band by 0.091 ps at ss against 1 ps (section 4). It cost 46,537, 48,650 and 44,432 time points at tt, ss and ff. At ss it moved the least fine span from 3.97546 to 3.98478 steps and the fine voltage for 4.0 GHz from 0.348057 to 0.348482 V, moves of 0.23% and 0.12%, both away from the reference (3.97304 steps and 0.347885 V, section 5).

Two causes add up there. After a code step the period's error shrinks about fivefold a period, as the table below shows (mean error of one period against the settled period, by the time of the period's middle after the step, in parts per 10,000, from the reference runs of section 5). On the reference waveforms, two periods from 0.4 ns carry 1.1e-4 to 1.2e-4 of settling error on average over the bands, the old segments' windows 0.30e-4 to 0.44e-4 and two periods from 0.6 ns 0.28e-4 to 0.42e-4.

| Corner | 0.3 ns | 0.4 ns | 0.5 ns | 0.6 ns | 0.7 ns | 0.8 ns | 0.9 ns |
|---|---|---|---|---|---|---|---|
| tt | 7.6 | 4.0 | 2.2 | 1.1 | 0.64 | 0.33 | 0.20 |
| ss | 7.3 | 4.0 | 2.6 | 1.5 | 0.84 | 0.48 | 0.30 |
| ff | 6.1 | 3.4 | 1.6 | 0.78 | 0.42 | 0.21 | 0.11 |

The trapezoidal rule lengthens the period by an amount that grows with the square of the step (section 4), and at ss the fine voltage moves by 4.1 mV for each 0.1% of frequency error, because the fine gain is 970 MHz/V there. Offline estimates on the reference waveforms, with the measured effect of the step scaled by its square, found that 0.6 ns of settling is needed for the fine span at ss and a step of at most 2.2 ps for the fine voltage at ss, and commit b7e4a3f takes both.

## 4 Largest step

The sweep's step was chosen on the band of code 31 at 0.50 V, the fastest at every corner, held static for 6 ns on the bench's deck with the ring on its own supply, its period taken from the I edges after 3.4 ns. The quadrature's step was chosen on a quadrature run at the bench's code and fine voltage of each corner. The table gives the period at 1 ps and the moves at larger steps, in ps.

| Run | 1 ps | 2 ps | 2.2 ps | 2.5 ps | 2.8 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|---|---|
| tt, code 31, period | 180.7910 | +0.021 | +0.029 | | +0.067 | +0.080 | +0.155 |
| ss, code 31, period | 217.8692 | +0.040 | +0.051 | +0.070 | +0.091 | +0.107 | +0.203 |
| ff, code 31, period | 151.7595 | +0.014 | +0.019 | +0.028 | +0.032 | +0.034 | |
| tt, quadrature, stage delay | 62.5109 | | | | +0.0056 | | |
| tt, quadrature, I/Q error | 0.5517 | | | | -0.0060 | | |
| ss, quadrature, stage delay | 62.4988 | | | | +0.0168 | | |
| ss, quadrature, I/Q error | 0.5081 | | | | -0.0008 | | |
| ff, quadrature, stage delay | 62.5138 | | | | -0.0037 | | |
| ff, quadrature, I/Q error | 0.7199 | | | | +0.0034 | | |

At ss the move follows 0.0133 ps times the square of the step in ps, less the same at 1 ps, to within 0.001 ps up to 3 ps. A quadrature deck of 9 ns at tt settled at a period 0.065 ps shorter at a 0.25 ps step than at 0.5, 1, 2 and 3 ps (249.983 against 250.044 to 250.070 ps), which is not understood. The comparisons rest on the 1 ps runs, and a difference below about 2.6e-4 of a frequency may depend on the reference's own step.

## 5 Figures

The reference runs are local runs of the bench's sweep deck at each fine level and corner, at a largest step of 1 ps with 2.5 ns a code, each band's period taken from the I edges between 1.2 ns after its code step and the end of its segment. The table gives every printed figure before (commit e3e7c96) and after (commit b7e4a3f), and the reference where the sweep gives the figure. A figure is marked within when it moved by less than 0.1 ps, 0.1% or 1% of its margin to its limit, and closer when it moved by more and lies closer to the reference than before.

| Corner | Figure | Before | After | Reference | Move |
|---|---|---|---|---|---|
| tt | fmin_ghz | 2.09816 | 2.09818 | 2.09816 | within |
| tt | fmax_ghz | 5.53076 | 5.53051 | 5.53125 | within |
| tt | overlap_pct | 76.4489 | 76.4371 | 76.4177 | within |
| tt | band_step_pct | 4.82568 | 4.82213 | 4.82208 | within |
| tt | fine_span_steps | 4.17246 | 4.17462 | 4.16995 | within |
| tt | kvco_mhz_per_v | 1621.1 | 1620.82 | 1621.06 | within |
| tt | code_4g0 | 15 | 15 | 15 | same |
| tt | vfine_4g0 | 0.34413 | 0.344212 | 0.344226 | within |
| tt | f_4g0_ghz | 3.99924 | 3.99912 | | within |
| tt | stage_delay_ps | 62.5119 | 62.5138 | | within |
| tt | iq_systematic_ps | 0.552712 | 0.545254 | | within |
| tt | ring_power_mw | 0.0720591 | 0.0720659 | | within |
| ss | fmin_ghz | 1.922 | 1.92201 | 1.92204 | within |
| ss | fmax_ghz | 4.58931 | 4.58906 | 4.58991 | within |
| ss | overlap_pct | 75.2764 | 75.2967 | 75.2694 | within |
| ss | band_step_pct | 4.32238 | 4.31387 | 4.31106 | closer |
| ss | fine_span_steps | 3.97546 | 3.97598 | 3.97304 | within |
| ss | kvco_mhz_per_v | 969.959 | 970.022 | 970.459 | within |
| ss | code_4g0 | 23 | 23 | 23 | same |
| ss | vfine_4g0 | 0.348057 | 0.348297 | 0.347885 | within |
| ss | f_4g0_ghz | 4.0002 | 3.99921 | | within |
| ss | stage_delay_ps | 62.4968 | 62.5124 | | within |
| ss | iq_systematic_ps | 0.508198 | 0.507293 | | within |
| ss | ring_power_mw | 0.0644281 | 0.0644349 | | within |
| ff | fmin_ghz | 2.40001 | 2.39993 | 2.39982 | within |
| ff | fmax_ghz | 6.58887 | 6.58865 | 6.58934 | within |
| ff | overlap_pct | 75.8094 | 75.5543 | 75.5881 | within |
| ff | band_step_pct | 5.12825 | 5.14865 | 5.14889 | closer |
| ff | fine_span_steps | 4.09762 | 4.04667 | 4.04510 | closer |
| ff | kvco_mhz_per_v | 2177.08 | 2179.24 | 2179.19 | within |
| ff | code_4g0 | 9 | 9 | 9 | same |
| ff | vfine_4g0 | 0.343916 | 0.343948 | 0.344029 | within |
| ff | f_4g0_ghz | 3.9991 | 3.99935 | | within |
| ff | stage_delay_ps | 62.514 | 62.5101 | | within |
| ff | iq_systematic_ps | 0.719771 | 0.723264 | | within |
| ff | ring_power_mw | 0.0822406 | 0.0822456 | | within |

Against the reference, the band frequencies in the old bench's tuning table lay within 1.32e-4, 1.31e-4 and 2.61e-4 at tt, ss and ff (rms 0.48e-4, 0.58e-4 and 0.99e-4), and those in the new bench's within 1.34e-4, 1.86e-4 and 1.10e-4 (rms 0.54e-4, 0.88e-4 and 0.54e-4). At ff the old bench's straight-line edges alone moved band frequencies by up to 2.3e-4. At ss the new bench's frequencies lie up to 1.86e-4 below the reference's at the top of the band, where the step's error is largest.

## 6 Cost before and after

The table gives the cost of each bench at each corner. CPU is user and system time of `signoff sim` under `/usr/bin/time`, on a machine that other workers shared, where the first attempt of section 3 took 199.6 s at tt in a local run and 240.6 s under signoff. Time points and Newton iterations come from ngspice's `rusage all` in a replay of each run's saved deck, which wrote the same data as the run.

| Corner | CPU before | CPU after | Points before | Points after | Iterations before | Iterations after |
|---|---|---|---|---|---|---|
| tt | 449.0 s | 254.2 s (57%) | 108,330 | 67,042 (62%) | 334,376 | 213,272 (64%) |
| ss | 453.6 s | 293.4 s (65%) | 108,330 | 69,763 (64%) | 326,018 | 211,690 (65%) |
| ff | 431.5 s | 253.3 s (59%) | 108,330 | 64,357 (59%) | 348,750 | 214,879 (62%) |

The first attempt of section 3 took 240.6, 238.3 and 217.0 s at tt, ss and ff under signoff.

## 7 Limit

The bench is not halved. Half of the old cost is about 54,000 time points, and with the quadrature run's 2,520 that leaves 113 ns of sweep at 2.2 ps. Each of the 96 segments needs 0.6 ns of settling and 2.25 periods of its bound, and each of the three runs 3 ns of start-up, which comes to 135 to 147 ns. Shorter settling or a longer step, as in the attempt of section 3, moved the fine span and the fine voltage at ss away from the reference. Every check of the bench is kept, every code is measured at the three fine levels, and every run starts from power-up without an initial condition.

The following were considered and not made.

- A settling of 0.4 ns at 0.20 V alone, whose floor-sized segments hold later periods as well, passed every comparison in an offline estimate and would save about 4%.
- A shorter start-up of the runs would save about 1%, and code 0 at 0.20 V gives the locked lowest-frequency row.
- The bench's drivers of the static controls are 20 of the 266 instances, and they stand for the logic's drive.
- A step of 2.4 ps or more moves the fine voltage at ss by more than 0.1% in the estimate.

## 8 Runs

- Before: `PATH=$PWD/.venv/bin:$PATH OMP_NUM_THREADS=1 /usr/bin/time -v signoff sim signoff/cirmo.toml ring --corner C` for C in tt, ss and ff, on commit e3e7c96.
- First attempt: the same commands on commit e4019d7.
- After: the same commands on commit b7e4a3f.
- Reference runs: local runs of `benchdeck.ring` with the ring on its own supply and the bench's stepped code sources, 2.5 ns a code from 3 ns, at a 1 ps step, through ngspice in a scratch folder on the corner files that signoff wrote for the runs before, with the bench's code of commit b7e4a3f (83,207 points and about 250,000 iterations a level).
- Step records: static code 31 at 0.50 V for 6 ns and the quadrature deck for 7 ns at the steps of section 4, on the same corner files.
- Replays: each saved `run.sp` of the runs before and after, run again by ngspice with `rusage all` added after `run`.
