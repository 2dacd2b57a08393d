# pd: private clock leg outside the trim range

## 1 What failed

The comparator's clock was moved off the reference lines, so that the trim bank no longer loads refp through the clock replica. The first leg was two rvt inverters (2 and 8 fins) from refc into the clock replica. In run mode at tt the timing offset then ran from +7.1 ps at code 0 to +20.4 ps at code 31, so the calibration search would have ended at code 0.

## 2 Cause

The leg adds two gate delays to the clock, and the earlier clock took refp straight into the replica. The first inverter of the leg also turned out to set most of its delay: at tt, 4 fins instead of 2 moved the offset by -5.8 ps.

A clock taken from refc has a second fault. While the window is open, refp drives the input of ring stage 1 through the mux, and its crossing comes later than with the window closed. Calibration runs with the window closed, so the trim cannot see this shift. A deck of the reference buffer, the three muxes of the ring, two delay cells and the detector gave the shifts below, with sel held high and low.

| Corner | refp crossing, window open against closed (ps) | refc crossing (ps) | Clock split from refp, at the comparator (ps) |
|---|---|---|---|
| tt | +2.62 | 0.00 | +3.47 |
| ss | +3.49 | 0.00 | +4.76 |
| ff | +2.16 | 0.00 | +2.71 |

A clock from refc would leave the full refp shift as static phase error. A clock split from refp follows it to within 0.55 to 1.27 ps. The first-cut clock, taken from refp through the replica, moved by 3.98 ps against 2.92 ps for refp at tt, so the split keeps what the first cut had.

The pd bench also loads refp with lumped capacitors, which make refc lead refp by 1.6 to 5.4 ps in the bench, while in the core deck in calibration the two cross within 0.5 ps of each other at every corner. A range measured in the bench with a clock from refc does not carry over to the core.

## 3 What was tried

The table gives the run-mode offset at codes 0 and 31. It comes from the bisection of the pd bench of commit 23d322a, run on local corners (`cirmo.loopdeck.local_corner`) with each draft in place of the committed cell. The comparator tail was rvt unless stated.

| Clock leg | Trim bank | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| refc, rvt 2 and 8 fins | rvt, 4 to 64 fins | +7.06 to +20.39 | | |
| refc, slvt 4 and 16 fins | rvt, 4 to 64 fins | -1.66 to +5.49 | -4.34 to +7.51 | +0.51 to +6.64 |
| refc, slvt 4 and 16 fins, slvt tail | rvt, 4 to 64 fins | -5.47 to -0.10 | -10.09 to -0.28 | -1.91 to +2.75 |
| refp and refn split, slvt 4 and 16 fins | rvt, 4 to 64 fins | +2.79 to +9.87 | +2.56 to +14.21 | +2.90 to +8.82 |
| refp and refn split, slvt 4 and 16 fins, slvt tail | rvt, 4 to 64 fins | -1.02 to +4.35 | -2.23 to +6.84 | +0.23 to +5.05 |
| refn into one slvt inverter of 16 fins | rvt, 4 to 64 fins | -2.33 to +5.04 | -3.46 to +0.84 | -2.92 to +3.39 |
| refp and refn split, slvt 12 and 16 fins | rvt, 4 to 64 fins | -1.52 to +5.63 | | |
| refp and refn split, slvt 12 and 16 fins | lvt, 3 to 48 fins | -2.86 to +3.39 | -4.29 to +2.24 | -1.57 to +3.86 |

A faster tail (lvt or slvt) moves the range much further at ss, which is hot, than at ff. A single inverter from the opposite line is fast, but its output follows the slow reference edge at ss and the trim step falls to 0.14 ps there. A wider driver in the second stage loads the first and comes later.

## 4 Fix

The clock leg is a private split of refp and refn, two slvt inverters on each line (12 and 16 fins), into the clock replica. Both lines carry the same inverter, and the trim bank sits behind two gains. The trim bank is lvt with 3 to 48 fins, which keeps a step near 0.2 ps with less overlap at code 0. The calibration switch was then retuned, as described in the note on the calibration match.

The pd bench of commit e95cfd5 (`signoff sim signoff/cirmo.toml pd --corner tt`, and ss and ff) gave the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Calibration code | 15 | 18 | 13 |
| Run-mode offset left at that code (ps) | +0.02 | -0.35 | +0.69 |
| Offset at code 0 and code 31 (ps) | -2.80, +3.32 | -4.56, +1.99 | -1.51, +3.75 |
| Trim step (ps) | 0.20 | 0.21 | 0.17 |
| Reference crossing moved from code 0 to code 31 (ps) | 0.0001 | 0.0000 | 0.002 |
| refp less refn load in run mode (fF) | 0.0003 | 0.008 | -0.0002 |

The trim range now reaches 1.5 ps below the null at ff and 2.0 ps above it at ss, less than the first cut gave, so the seeded mismatch run of the detector must show whether it covers the random offset.
