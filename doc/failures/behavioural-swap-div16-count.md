# Swap of div16: windows in the wrong count phase

## 1 Failure

With the transistor div16 and the stand-in sel_gen, every reference edge for the first 10 reference cycles fell outside the window (miss = 1), and the first injected edges were clamped with errors of -71 and -56 ps. The loop still reached 16 locked cycles at the end of a 40-cycle run, but only because injection began 7 cycles late.

## 2 Cause

The first stand-in div16 was an up counter (each flop clocked by the falling edge of the one before) and the stand-in sel_gen decoded state 14. The TSPC divider clocks each stage on the rising edge of the one before, so it resets to 0000 and counts down (0, 15, 14 and so on), and the transistor sel_gen decodes state 2 (0010, reached by a change of q0 alone). Under the down count, state 14 comes 12 input cycles earlier than the stand-in expected, so the first windows sat far from the reference edge and only the clamp of each missed window pulled the ring in.

## 3 Fix

The stand-in div16 now clocks every flop on the rising edge of the one before, the stand-in sel_gen decodes state 2, and it releases rstb on the ckn edge after the ckp retiming, as the transistor sel_gen does. Both pairings then open the first window 15 ring cycles after the retiming edge, and the all-stand-in loop locks exactly as before (22 locked cycles at tt).
