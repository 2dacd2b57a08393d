# sel_gen: select edges timed from stage 1 (partly open)

The window now follows stage 1. Stage 1 crosses a quarter period before the feedback edge that the window replaces, and after an injection it crosses a quarter period after the reference, so a sel edge a fixed delay D after a stage-1 crossing lands inside the quarter period ahead of the next feedback crossing. The closing edge is then timed from the reference through stage 1, and a window opened on an early reference closes once stage 1 has followed it. Both rows on the window bound D at 4.4 GHz: `select_margin` asks 15 ps from either crossing, and `window_margin` asks T/8 (28.4 ps) from a feedback crossing, so D must lie between 15 and 28.4 ps at every corner.

## Taps

The ring nodes are not complementary in time. A node rises fast through its unstarved pull-up and falls slowly through the starved tail (74 ps from 80 to 20% at tt and 4.1 GHz), and p1 and n1 cross near 0.6 of the supply. Four tap circuits were run on the ring nodes saved from a core run at tt (a local deck of the taps, the select legs and both muxes, driven by those waveforms):

| Tap | Opening (sel rise, selb fall) after the crossing | Closing (selb rise, sel fall) | Result |
|---|---|---|---|
| Inverters, 2 and 2 fins, in the core at tt | 21 and 45 ps | | sel and selb high together for 25 ps |
| Pull-downs on the ring nodes, pull-ups cross-coupled | 24 and 39 ps | 24 and 39 ps | skew of 15 ps, slower with stronger pull-ups |
| Source-coupled pair with a latch | 30 to 34 ps | | too slow at tt |
| Inverters with a 4:1 pull-up, threshold near the crossing level | 20.5 and 22.4 ps | 20.2 and 23.1 ps | kept |

The kept taps switch where p1 and n1 cross, so the two legs move together. On the same waveforms D was 24.9 to 28.0 ps at ss and 17.7 to 18.3 ps at ff. Each leg is a pass gate on its tap, gated by the window flop, and three inverters, with a clamp for the closed state and an unbiased copy of the other leg's clamp. Shorter legs (one inverter after the pass gate) were slower, because the tap then drives the large select driver.

## Figures of the sel_gen bench

The bench drives the four ring nodes through buffers whose weak pull-down and 4 fF load copy the ring's edges (crossing at 0.42 V at tt, as in the core). Local runs of the bench of the working tree on the circuits of commit 337f866 (`benches/sel_gen.py` with a corner from `cirmo.loopdeck.local_corner`):

| Corner | D at 2.8 GHz | D at 4.4 GHz | select_margin | window_margin | Miss rows |
|---|---|---|---|---|---|
| tt | 23.6 to 26.3 ps | 25.2 to 25.3 ps | 23.6 ps | 0.131 T | met |
| ss | 27.2 to 38.0 ps | 31.1 to 35.3 ps | 24.5 ps | 0.108 T | met |
| ff | 19.7 ps | 19.4 to 20.0 ps | 19.4 ps | 0.151 T | met |

At ss the window misses T/8 from the feedback crossing at 4.4 GHz. The taps are already the fastest of the four kinds above, and the next step would be a delay that scales with the ring's own stage delay.

## Ring load

The taps put 10 slvt fins of gate on each ring node, and the load dummy of the injecting mux puts a second pass-gate junction on the feedback nodes. In the injection bench's band search at ss (commit 337f866) 4.4 GHz then needed 0.671 V of fine input at code 31, outside the 0.2 to 0.5 V range, and a local ring bench run of that commit at ss gave 4.25 GHz at the top of the band (4.59 GHz before the taps) and 1.77 GHz at its bottom. The ring's load capacitors went from 11 to 10 fins. A local ring bench run at ff then gave 6.15 and 2.22 GHz. At ss the slower ring at code 0 and low fine input (554 ps) left only two crossings in the 1.6 ns over which the sweep measures a code, so the bench stopped; the sweep's code segment went from 2.0 to 2.4 ns.

## Open

- In a core run at tt and 2.8 GHz with the reference about 70 ps early (the core ran at 2.57 GHz against the 2.8 GHz reference), stage 1 was driven by the reference through the window and p1 and n1 crossed near 0.65 V. Both taps read high, sel and selb stayed high together for 140 ps, and the window opened three times in one reference cycle. The taps' fixed threshold holds only near the ring's own crossing level.
- In the real ring a late reference holds stage 1 until it arrives, so the window closes after it and no miss is flagged; only the bench, whose ring nodes are sources, flags a late reference. The timer that closes a window held by a stopped reference (0.35 ns at ff) has not been run in the core.
