# Model: a lock window of 10 ps for each noisy cycle

## 1 Failure

The model's lock time first asked, as the transistor bench does, that every cycle from lock onwards hold 16 periods, no miss and an injected-edge error of 10 ps or less. The transistor run is noiseless, so its error follows the loop alone. The model carries the device noise estimates, and at 2.8 GHz its error is the ring's jitter accumulated over 16 periods of 357 ps, several ps rms. In a local run with the parameters fitted at tt, the cold start at 175 MHz was flagged locked from cycle 557 and held, yet 11 of its next 500 cycles read 10 to 15 ps, so the case reported no lock.

## 2 Fix

In the model a cycle counts as locked when the lock flag is set and the cycle has exactly 16 periods and no miss, which is what the logic can see. The error of single cycles is not held to 10 ps. The static error and the spur stay transistor figures of the loop bench.

## 3 Later change

A lock flag with no bound on the error counted a loop settled 20 ps off as locked, which the loop bench would not. A cycle now also needs the mean error of itself and the 15 cycles before it within 10 ps, which the ring's jitter hardly moves, and a loop settled 20 ps off (a detector offset of 20 ps) is not locked in the model's tests.
