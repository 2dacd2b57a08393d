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

At ss the window missed T/8 from the feedback crossing at 4.4 GHz (0.107 T in the CI run of commit cf0fa41). The fix is in the next section.

## Spread of the select delay

D spread from 19.5 ps at ff to 35.4 ps at ss at 4.4 GHz, and the window leaves only 13.4 ps between the two bounds, so no change of level alone could meet both rows. Two causes were found. The gate delays of the path grow by 1.6 to 1.8 times from ff to ss, and the bench's ring nodes slew 2.3 times slower at ss (5 against 11 to 12 V/ns at the crossing). The tap also answers a rising ring node through its 2-fin pull-down, which was 5.6 ps slower at ss than at ff, while its answer to a falling node through the 8-fin pull-up moved by only 1.3 ps. At ss sel and selb therefore differed by 4 ps at each edge.

The attempts below were local runs of the bench's calibration deck (the release and two windows) at 4.4 GHz, with a corner from `cirmo.loopdeck.local_corner`, on the circuits of commit b7c6680 with the change named. D is given over the sel and selb edges.

| Change | D at ss | D at ff | Result |
|---|---|---|---|
| None | 31.2 to 35.6 ps | 19.5 to 20.1 ps | spread 16.1 ps |
| Tap pull-downs of 3 fins | 27.6 to 34.7 ps | 16.0 to 20.9 ps | the pull-up path becomes the slow one at ss |
| Pass gate and first inverter of each leg merged into a clocked inverter of 4 fins | 28.6 to 32.9 ps | 18.1 to 18.9 ps | spread 14.8 ps |
| The same with 3 fins | 28.8 to 33.2 ps | 18.3 to 19.1 ps | spread 14.9 ps |
| Steered taps | 19.5 to 20.3 ps | 13.3 to 14.3 ps | spread 7.0 ps, too early at ff |
| Steered taps and the clocked inverter of 4 fins | 17.1 to 18.4 ps | 12.3 to 13.2 ps | too early at ff |
| Steered taps and 7 kOhm into each select driver | 26.3 to 27.5 ps | 19.5 to 19.8 ps | spread 8.0 ps, little room left at ss |
| Steered taps and 5 kOhm into each select driver | 24.5 to 25.3 ps | 17.6 to 18.1 ps | kept (bench figures below) |

A steered tap is the tap of before with a weak inverter (1 fin each side) driven from the tap that switched a quarter period earlier, which already holds the level that this tap is about to take. Before a rising ring node the inverter pulls the tap output down, and before a falling one it pulls it up, so the tap trips ahead of its own threshold on both edges, by an amount that grows as the ring node slows. At ss the taps now switch 5 ps ahead of the crossing and at ff within 2 ps of it, which takes most of the spread out, and the pull-up and pull-down paths agree within 1 ps at ss. The steering needs no gate on a ring node, and it makes the feedback-node taps part of the circuit instead of dummies. A resistor into each select driver then sets the level. It adds about 1.0 ps a kOhm at ss and 0.87 ps a kOhm at ff, which spreads less than a gate delay in these runs.

The bench on the kept circuits, `signoff sim signoff/cirmo.toml sel_gen` at each corner on commit 02f4e42:

| Corner | D at 2.8 GHz | D at 4.4 GHz | select_margin | window_margin | Miss rows |
|---|---|---|---|---|---|
| tt | 19.7 to 21.7 ps | 20.6 to 21.2 ps | 19.7 ps | 0.149 T | met |
| ss | 20.2 to 27.7 ps | 24.5 to 25.3 ps | 20.2 ps | 0.147 T | met |
| ff | 17.9 ps | 17.6 to 18.1 ps | 17.6 ps | 0.159 T | met |

Local runs of the bench on the same circuits at the crossings gave 0.153 T and 18.7 ps at ss with the passives at -20%, and 0.150 T and 19.9 ps at ff with the passives at +20%, with the miss rows met in both. The divider bench, which carries the select generator, still divided at 20 GHz in a local run at ss.

The select lines will change with the injection mux. In local runs of the calibration deck at 4.4 GHz on commit 02f4e42, 16 more rvt fins of gate on each line (a quarter of the mux load) made D 1.2 ps longer at ss and 0.9 ps longer at ff. Select drivers of 10 fins in place of 8 made it 0.7 ps longer at both corners, because the resistor then drives more gate, so the level is trimmed by the resistor and not by the driver. The window rows, the miss rows and the injection bench's window figures must be run again once the mux changes.

## Ring load

The taps put 10 slvt fins of gate on each ring node, and the load dummy of the injecting mux puts a second pass-gate junction on the feedback nodes. In the injection bench's band search at ss (commit 337f866) 4.4 GHz then needed 0.671 V of fine input at code 31, outside the 0.2 to 0.5 V range, and a local ring bench run of that commit at ss gave 4.25 GHz at the top of the band (4.59 GHz before the taps) and 1.77 GHz at its bottom. The ring's load capacitors went from 11 to 10 fins. A local ring bench run at ff then gave 6.15 and 2.22 GHz. At ss the slower ring at code 0 and low fine input (554 ps) left only two crossings in the 1.6 ns over which the sweep measures a code, so the bench stopped; the sweep's code segment went from 2.0 to 2.4 ns.

The load capacitors are now 7 fins, and the design-failure note on the top band at ss has the runs.

## Open

- In a core run at tt and 2.8 GHz with the reference about 70 ps early (the core ran at 2.57 GHz against the 2.8 GHz reference), stage 1 was driven by the reference through the window and p1 and n1 crossed near 0.65 V. Both taps read high, sel and selb stayed high together for 140 ps, and the window opened three times in one reference cycle. The taps' fixed threshold holds only near the ring's own crossing level.
- In the real ring a late reference holds stage 1 until it arrives, so the window closes after it and no miss is flagged; only the bench, whose ring nodes are sources, flags a late reference. The timer that closes a window held by a stopped reference (0.35 ns at ff) has not been run in the core.
- The steered taps have been run on the bench's ring nodes only. Their steering comes from the feedback-node taps, and an injection moves the stage-1 crossing against the feedback crossing, so the taps must be checked in the core (injection bench) with the reference early and late.
- The bench's ring nodes slew 2.3 times slower at ss than at ff at the same frequency, while the ring in the core runs at 4.4 GHz at every corner. The steered taps gain most of their compression from that slow slew, so D in the core at ss may lie closer to its ff value than on the bench.
