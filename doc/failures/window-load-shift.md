# Injection window: the window's switching moves the replaced feedback edge

## 1 Failure

The injecting mux (Xmux1) passes the crossed feedback n2/p2 to stage 1 while sel is low and refp/refn while sel is high. Its load dummy (Xmuxd with a copy of stage 1) has sel and selb swapped, so that the feedback nodes carry a mux leg into a stage input with the window open and closed. Both are transmission-gate muxes. With the window open the replaced feedback edge still came 5.4 ps late in the core at tt and 4.0 GHz, against 0.5 ps for `window_load_shift`.

## 2 Split on the ring deck

The runs were made on the ring deck of `cirmo.benchdeck` at tt on commit b7c6680, at band code 17 and 0.3851 V of fine input, which `cirmo.tuning.find_setting` gives for 4.0 GHz on that deck (period 249.9 ps). The select was idealised: sel and selb came from PWL sources through the deck's `bench_drive` drivers, and in a scratch copy of `core/ring.sp` the load dummy had a select pair of its own, so that either mux could switch while the other stayed closed. refp was held low and refn high, the state of n2 and p2 after the falling feedback crossing, so that opening the window passes stage 1 the level it already has. The window closed half a period after it opened. The replaced edge is the next rising crossing of n2 - p2, taken against the run in which nothing switched, and the step was 0.5 ps.

The table gives that shift for two openings. The first opens 15 ps after the falling feedback crossing. The second opens T/4 + 25 ps after it, where the select generator opens, 37.5 ps ahead of the replaced edge.

| Run | Opening 15 ps after the earlier crossing | Opening 87.5 ps after it |
|---|---|---|
| nothing switching | 0 | 0 |
| both muxes switching | -12.42 ps | +5.02 ps |
| load dummy alone | +1.68 ps | +8.73 ps |
| injecting mux alone | -21.84 ps | -4.39 ps |
| n2 at the opening | 0.357 V, falling | 0.195 V, rising |

No stage-1 or feedback crossing in the nanosecond ahead of either opening moved by more than 0.001 ps. The later opening gives the figures of finding R19 of the design review (+6.6, +10.2 and -4.3 ps at 3.87 GHz).

## 3 Cause

Each part shares charge with a ring node. When the injecting mux opens, its feedback gates take stage 1's input (2.0 fF and its wire) off n2 and p2, which then run lighter until the window closes. The earlier the opening, the longer they run light, so this part grows from -4.4 to -21.8 ps. The load dummy's feedback gates join n2 and p2 to its own inputs, which sat at refp's and refn's rail levels. n2 is pulled down and p2 up as the charge is shared, and the rising crossing comes late, by 8.7 ps when n2 is at 0.195 V and rising and by 1.7 ps when it is at 0.357 V and falling towards 0 V. The two parts do not add, and the total changes sign between the two openings. The ring's nodes are in transition for most of the period, so no placement of the sel edges finds a node on which a pass gate can switch without moving it.
