# Injection: a sharp reference edge injects ahead of the ring's own edge

## 1 Failure

In the CI run of commit c367e43 the loop bench at tt held no tracking cycle within 10 ps on I. Read from that run's saved waveforms, the detector decided early in every reference cycle from the third to the last (52), so the fine input fell in every cycle, by about 0.48 mV in the acquisition gear and 0.065 mV in tracking. The injected-edge error fell with it and never turned, from +2.0 to -13.1 ps on I and from +12.1 to -4.0 ps on Q. Q's error stayed 9.4 ps above I's throughout. The loop was still moving towards a lock point further out when the run ended.

## 2 Cause

The detector nulls the reference at the mux against the ring's own feedback edge at the mux. The injection bench places the reference at offsets from that same edge, so its error at offset 0 is where a loop held at the detector's null leaves the injected edge. A local run of the injection bench at tt on the circuits and bench of commit effabaf (`benches.injection` on a corner from `cirmo.loopdeck.local_corner`, 4 processes at once) gave the errors below.

| Offset (ps) | 2.8 GHz | 4.0 GHz | 4.4 GHz |
|---|---|---|---|
| +15 | -6.8 | +2.5 | +6.5 |
| +8 | -9.5 | -5.2 | -2.8 |
| +4 | -13.3 | -9.0 | -6.3 |
| 0 | -17.5 | -12.8 | -10.1 |
| -4 | -21.5 | -16.7 | -14.0 |
| -15 | -30.9 | -26.9 | -24.4 |

At the detector's null the injected edge came 10 to 18 ps ahead of the ring's own, more at the lower bands. ref_buf drives refp and refn rail to rail with edges of about 20 ps. A ring node rises fast and falls slowly through the starved tail, and it crosses near 0.6 of the supply. Stage 1 answers the sharp edge sooner than the ring's own, so a reference that reaches the mux with the ring's own edge moves the injected edge early.

## 3 Attempts

Each attempt below is a local run of the injection bench at tt, in a copy of commit effabaf with the change in `core/cirmo_core.sp` and the bench cut to 250 MHz of reference.

| Attempt | Error at offset 0 | Transfer slope, steepest and fitted |
|---|---|---|
| none, the run of section 2 | -12.8 ps | -0.10, -0.01 |
| one copy of the ring stage between ref_buf and the muxes, on the ring's band code and bias | -4.4 ps | 0.22, 0.22 |
| two copies of the ring stage in series | +0.66 ps | 0.17, 0.14 |

With one copy the stage still saw a sharp input edge. With two, the second copy is driven by a ring-like edge as stage 1 is, and the error at the null fell to under 1 ps. In both attempts the logic clock still came straight from ref_buf, about 70 ps ahead of refp, which the injection bench does not read.

## 4 The shaped reference in the core, not taken

The shaping of the last attempt was then built into ref_buf, which took the ring's band code and bias and drove refp and refn through two copies of the ring stage, with the logic clock buffered from the shaped refp by two small inverters. The detector, the pd bench and the sel_gen bench were run on it locally at tt. The change is not in the product, for the reasons below, and the circuits stay those of commit effabaf.

The shaped reference moved the detector's null, which its trim of about ±3 ps could not follow. Each row below is a local run of the pd bench at tt with the shaped reference path; the offsets are in run mode, the residual at the code that the calibration search found.

| Detector | Offset at code 16 | Code found | Residual |
|---|---|---|---|
| as in the product: slvt clock leg, calibration switch of two 26 nm gates in series | -8.5 ps | 31 | -5.6 ps |
| the same with the calibration switch one 25 nm gate, a copy of the run switch | -8.5 ps | 31 | -5.6 ps |
| clock leg at half width (6 and 8 fins) | -4.2 ps | 31 | -0.35 ps |
| rvt first inverters in the clock leg | -0.41 ps | 26 | +1.46 ps |
| rvt first inverters, calibration switch one 20 nm gate | -0.52 ps | 16 | -0.52 ps |
| rvt first inverters, calibration switch one 25 nm gate of 2 fins | -0.77 ps | 0 | -3.9 ps |

In the core the detector behaved otherwise. With rvt first inverters and the 20 nm calibration switch, the loop bench's calibration in the core ended at code 0 at tt and at ss and at code 26 at ff. Two core calibration decks at tt (band code 17, cal_en high, clock and data of the comparator saved) gave late decisions at code 0 and early ones at code 31, with the comparator's clock 8.6 ps and 3.6 ps ahead of the data crossing, so the null sat between codes 0 and 1, about 2.5 ps from the middle of the range. In the core, refp also drives the input of the mux's load dummy and its stage copy, which the pd bench lumps as 4.5 fF; the bench would need that load before the clock leg can be centred on both.

The loop bench at tt on the shaped reference, with the detector of the rvt clock leg and 20 nm calibration switch (local run, trim code 0 from its calibration in the core), read 0 locked cycles on I and 32 on Q, 9.54 ps of static error on I and 1.69 ps on Q, and spurs of -30.5 and -30.1 dBc. The detector decided early from the third cycle to the last, the error on I fell from +3.0 to -11.1 ps, and the error on Q stayed at -1.4 to -1.7 ps. With the detector's null at the end of its trim range this run does not show where a centred detector would hold the loop.

The shaped refp also delayed the logic clock: refc trailed refp by 27 to 30 ps, against 5 to 7 ps before. In the sel_gen bench at tt a reference 0.3 T early of the window was then no longer flagged at 4.4 GHz (miss_early 0), and a resistor of 20 or 40 kOhm in the opening strobe, in place of 2 kOhm, restored the flag at 2.8 GHz only. The same bench read the least distance of a sel edge from a feedback crossing as 0.1205 T at 4.4 GHz, against 0.131 T before, below the 0.125 T of its row.

## 5 What it would take

The shaped reference removes the cause of section 2 in the injection bench, and the next attempt takes it with three further changes: a pd bench whose refp carries the core's load, a clock leg centred on the core's null, and a logic clock that trails refp by no more than about 7 ps, with the miss strobes checked at 2.8 and 4.4 GHz. Each needs the pd, sel_gen and loop benches at tt, ss and ff before it lands.
