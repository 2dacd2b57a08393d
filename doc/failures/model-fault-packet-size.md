# Model fault: a packet capacitor a decade off moved no row

## 1 Failure

The first planted fault for a model row set the pump's timing capacitor a decade off. Both directions were run at tt on a patched copy through the model bench, and neither failed a row. The 13f copy ran on an earlier state of the model, which read the bandwidth from the detector's lateness rather than the ring's free periods.

| Slip | Packets, acquisition and tracking (mV) | Row that was aimed at | Figure at tt |
|---|---|---|---|
| none, the product | 0.469, 0.059 | | bandwidth 1.27 MHz, lock time 3.24 us |
| 13f for 1.3f | 1.840, 0.204 | loop_bandwidth, at most 12 MHz | 4.63 MHz |
| 0.13f for 1.3f | 0.260, 0.038 | lock_time, at most 5 us | 2.50 us |

A large capacitor makes the ramp outlast the window, which ends the packet, so the packet grew only about 3.5 times. A small one makes the ramp trip early against the pulse's own delays, so the packet shrank only to about 0.55 of its size. The lock time does not follow the packet monotonically either, because the fine step's count moves in whole counts and its number of bursts changes with the pulses of each.

## 2 Fix

The planted fault is now a slip of one gate: the up acquisition leg's gate drawn as a two-input NAND without boost. Its tracking up packet carries the acquisition leg (0.478 mV against 0.059 mV at tt), the loop loses lock on 16 equal decisions once it drops to the tracking gear, and no cold start holds lock. On a patched copy at tt the model bench printed a lock time of at least 6.32 us, against at most 5 us.
