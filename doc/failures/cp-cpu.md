# Charge pump bench: CPU time

## 1 Cost

The cp bench runs four decks a corner, each with 154 BSIM-CMG instances: three packet runs of 31 reference cycles (124 ns) that start at vfine 0.20, 0.35 and 0.50 V, and the preset run of 65 cycles (260 ns). All four took a fixed 5 ps step, which held 97% of their points, because the default `chgtol` of 10 fC is larger than every charge in the deck, so the truncation error never shortened a step. The preset run alone took 40% of the points and Newton iterations.

## 2 Fix

The preset run reads no packet, only vfine after 60 preset cycles and its move over the 3 cycles after the release. It now sets `chgtol` to 10 aC, so that the truncation error sets the step, with a largest step of 20 ps. At 25 ps (3 aC) and 30 ps (3 aC and 0.1 fC) the preset run stopped on its time step at ff, where the former run completes. The packet runs are unchanged.

## 3 Packet runs

The packet runs were tried with a tight `chgtol` and longer steps, against the bench's figures from runs of the same decks at a fixed 1 ps step. Every trial is a local run of the bench's decks of commit e3e7c96 with only the options changed, transistors. The figures are compared in the table below.

| Corner and run | Iterations a run | packet_acq_mv | packet_trk_mv | gear_ratio | updown_mismatch_pct | packet_spread_pct | drift_uv_per_ref |
|---|---|---|---|---|---|---|---|
| tt, 1 ps | 258,440 | 0.46891 | 0.059439 | 7.8889 | 6.2811 | 3.0176 | 0.08075 |
| tt, 5 ps (bench) | 55,890 | 0.46327 | 0.058314 | 7.9444 | 7.3821 | 3.0350 | 0.081 |
| tt, 3 aC, 20 ps | 32,400 | 0.46812 | 0.059400 | 7.8807 | 6.1297 | 3.2486 | 0.080705 |
| tt, 1 aC, 20 ps | 37,000 | 0.46730 | 0.059328 | 7.8766 | 6.1405 | 3.0258 | 0.080658 |
| tt, 1 aC, 20 ps, trtol 4 | 45,500 | 0.46826 | 0.059455 | 7.8760 | 6.2130 | 2.9955 | 0.080624 |
| tt, 1 aC, 20 ps, trtol 3 | 50,200 | 0.46857 | 0.059503 | 7.8747 | 6.2364 | 3.0028 | 0.080507 |
| ss, 1 ps | 260,120 | 0.41436 | 0.052511 | 7.8909 | 8.4291 | 5.2519 | 9.033 |
| ss, 5 ps (bench) | 56,260 | 0.41342 | 0.052530 | 7.8701 | 8.6911 | 5.2729 | 9.034 |
| ss, 1 aC, 20 ps | 34,400 | 0.41340 | 0.052424 | 7.8856 | 8.6725 | 5.2692 | 9.033 |
| ss, 1 aC, 20 ps, trtol 4 | 41,100 | 0.41390 | 0.052504 | 7.8832 | 8.4938 | 5.2612 | 9.0331 |

The 5 ps step puts each packet 0.7 to 2.5% below the 1 ps run at tt and within 0.35% of it at ss, but the errors match between levels and gears on one time grid, so the ratios come out close: the spread at tt within 0.017 points and the tracking packet at ss within 0.04%. With the step set by the truncation error each packet lands within 0.45%, yet the spread at tt (3 aC, and 1 aC with trtol 4) or the tracking packet at ss (1 aC) lies farther from the 1 ps run than the bench's. Only trtol 3 kept every figure at tt at least as close, at 90% of the bench's iterations, so the packet runs keep 5 ps.

## 4 Figures and cost

The table below gives the cost before and after. Each run is `PATH=$PWD/.venv/bin:$PATH OMP_NUM_THREADS=1 signoff sim signoff/cirmo.toml cp --corner CORNER` under `/usr/bin/time`, on commit e3e7c96 (before) and ec8c6da (after), transistors. Points and Newton iterations are those of the four decks, each run again alone with `rusage all`; the packet decks are the same before and after. Other simulations shared the machine, so the CPU seconds carry about ±25%.

| Corner | Points | Iterations | CPU (user and system) |
|---|---|---|---|
| tt before | 128,762 | 280,282 | 238.1 s |
| tt after | 92,333 | 210,508 | 165.3 s |
| ss before | 128,762 | 282,113 | 254.9 s |
| ss after | 91,962 | 210,200 | 177.2 s |
| ff before | stopped | preset run 112,293 | 169.4 s, failed |
| ff after | stopped | preset run 43,415 | 113.8 s, failed |

Every figure printed at tt and ss is the same to its last digit before and after, packets, drift and tail lines included, but for the move of vfine after the preset's release, given in the table below with the 1 ps run (uV over 3 cycles).

| Corner | Before | After | 1 ps |
|---|---|---|---|
| tt | +76.71 | +73.47 | +73.52 |
| ss | +131.12 | +131.54 | +131.51 |

preset_v is 0.347514 V at tt and 0.324386 V at ss in all three runs.

## 5 ff

The bench stops at ff before and after, in all three packet runs, with "timestep too small" at 62.56 ns (the first acquisition packet, trouble reported at node `xbias.enb`), under the trapezoidal rule that the deck takes by default. It prints no figure at ff. The preset run completes in both. It was not mended by the step and tolerance of this note. The bench has since run every deck below 0 C under gear, as the model's lean pump runs did, and it gives its figures at ff (datasheet, section 4.4, with the run that made them).

## 6 Limit

The bench keeps 75% of its Newton iterations at tt and ss. The three packet runs are now 80% of its cost, and a packet run that moves no figure farther from the 1 ps run costs at least 90% of the 5 ps run.
