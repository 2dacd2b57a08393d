# Logic bench: a count one off the model's costs a band step

## 1 Failure

The logic bench first held each lock time to the model's own sequence on the same parameters, seed and reference, plus 40 reference cycles for the handshakes and one fine step for each burst more than the model's. In the local `make logic` run of the bench's first version, the cold start at 250 MHz with the tt parameters and seed 62 locked at 1.769 us against the model's 1.353 us. The model counted 129 at code 15 in the last step of its band search, so it kept code 14, compared it with code 15, which it had already counted, chose 15 and spent one burst of 24 down pulses. The logic's window starts and ends two pre_clk edges after the reference edges that mark it, and its count at code 15 read 128. It kept code 15, counted code 16 for the comparison, chose 15, and then waited out the trim's 80 cycles with no burst. Both sequences ran six counts, but the logic's extra band trial came before the trim while the model's fine count ran beside it.

## 2 Fix

The ring at code 15 ran 128.9 prescaled edges a window there, so 128 and 129 are both correct readings, and the RTL was left as it was. The bench now counts the logic's band trials (runs of one code with the fine preset held) and its fine bursts apart, compares each with the model's, and allows each count more than the model's its settling, its window and the longest burst. The case then passed with an allowance of 108 cycles. The lock time row is still the specification's 5 us, which no allowance touches.
