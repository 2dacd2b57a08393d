# Model: 16 equal decisions are a loss of lock about once in 10^5 locked cycles

## 1 Failure

The lock detector took 16 equal decisions in a row as a loss of lock. In the locked model the decisions are close to a fair coin, because the detector sees the ring's jitter accumulated over 16 periods, several times the tracking step, so the count of runs falls by about half for each cycle of length. The design review (section 5, R28) found the cold start at ss, 275 MHz and seed 13 losing lock at cycle 796 and relocking, and 200,000-cycle locked runs at 275 MHz losing lock twice at tt and twice at ss with nothing wrong. In the model bench at ss (local run of commit e3e7c96) that relock made the worst lock time 4.34 us, because the residual cases took the cold start's second search. In the runs of `make lock-statistics` (2 × 10^6 tracking cycles at each corner and frequency) runs of 16 or more came 0 to 12 times a point at commit a04ff05 and 0 to 14 times at commit 72a71f4.

## 2 Fix

The run length comes from the statistics of the locked model. `make lock-statistics` histograms the runs of equal decisions in the tracking gear, fits a geometric tail from the shortest length at which a chi-square test accepts it, and takes the shortest length whose false-loss rate on the 95 % upper bound of the fitted ratio lies below 10^-9 a cycle. The worst point was ss at 275 MHz in both runs and gave 29, which the model and `rtl/cirmo_lock.sv` now use. The model bench at ss then gave a worst lock time of 3.32 us. The datasheet, section 4.7, gives the fit.

## 3 Runs on the way

The first locked start for the long model cases ran a fixed 32 cycles of acquisition before the tracking gear, as the jitter runs do. With the plain parameters of the tests it lost lock at tracking cycle 56 on equal decisions, because the loop was still slewing when the gear changed. The locked start now acquires until the lock detector flags lock, as the product does.

The first model bench runs with the locked cases (commit a04ff05) peaked at 3.47 GB resident, because the flicker noise's FFT of 16.8 million edges took 2.7 GB at a length with a large prime factor. The long runs now draw their noise at a length with small factors, and a locked case of 10^6 cycles fell from 3.2 GB and 10.6 s of CPU to 1.1 GB and 5.3 s in a run of its own, the whole study from 306 s to 66 s.

With 29 the tests' lopsided pump (a tracking up packet of eight down packets) no longer lost lock, since its runs reached only 20 with the tests' small noise. The tests now use 40 down packets to an up packet. A check of the planted pump fault in the model alone, with the tracking up packet of each fitted parameter file raised by the acquisition packet (a Python run of the model's cold and residual cases at commit a04ff05), still gave a worst lock time of 8.0 us at tt, 9.0 us at ss and 8.0 us at ff with 29, against 6.3, 7.4 and 5.9 us with 16, so the fault still fails the lock time row there. The fault's own run through the pump deck and the model bench's fit was not made.
