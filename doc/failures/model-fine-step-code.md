# Model: the fine step ran on the neighbour's code

## 1 Failure

In the first local run of the model bench at ss, the cold starts at 250 and 275 MHz never locked. At 250 MHz the search counted code 23 at 128 and its neighbour, code 24, at 130, and kept code 23. The fine step and the alignment then ran on code 24, because `Controller.fine_step` and `Controller.align` set no code and the loop keeps the code of the last cycle, which was the neighbour's count. Code 24 is a band step (about 4%) above the target, beyond the injection's pull-in of 1/64, so every window clamped the ring and set miss, and the lock detector never saw 32 clean cycles.

The same run showed a second fault. After alignment the divider counted the first edge after the reference as its first, so the replaced edge came 15 periods later and lay up to a period ahead of the next reference. The window clamped the first injections of every start.

## 2 Fix

Every run of the fine step names the chosen code. After alignment the divider counts 16 periods from the first edge that follows the reference, as the select generator's retimed release does. At ss the worst lock time of the named cases is then 4.34 us, in a local `signoff sim` run of the model bench on the same circuits.
