# Injection: the select edges land on the ring's crossings

The injection bench was run at tt on the circuits of commit 8c64bdf, with the bench of commit bbb57df copied into a worktree of that commit (`signoff sim signoff/cirmo.toml injection --corner tt`). It runs the whole core with the loop open and places one reference edge at each of nine offsets from the ring's own edge, with sel, selb, the mux outputs and the stage-1 and feedback nodes saved. The run took 1747 s of CPU on one core. It gave a transfer at 4.0 and 4.4 GHz only.

The table gives where the sel edges land in the counted windows, against the differential crossings of the feedback nodes (n2, p2) at the mux input and of the stage-1 nodes (p1, n1). A negative figure means that the sel edge comes first.

| Ring (core) | Opening after the earlier feedback crossing | Opening to the stage-1 crossing | Closing after the replaced feedback edge | Closing to the next feedback crossing | Transfer slope, steepest and fitted |
|---|---|---|---|---|---|
| 2.774 GHz | 55 to 62 ps, and a runt 87 ps after the rising crossing | -12.8 to -17.1 ps, runt -3.5 to -6.1 ps | no counted window held its reference | | none |
| 3.990 GHz | 59.9 ps | -3.4 ps | 96 to 106 ps | -47 to +4.0 ps | -0.82, -0.53 ps/ps |
| 4.393 GHz | 60.6 ps | +2.9 to +3.0 ps | 93 to 98 ps | -38 to +3.9 ps | -0.64, -0.38 ps/ps |

At 4.0 and 4.4 GHz every window opens within 3.4 ps of the stage-1 crossing that follows the earlier feedback edge, because the select delay of 60 to 61 ps matches the 63 and 58 ps from that edge to the stage-1 crossing. The opening edge is timed from the ring, so it lands at the same place in every cycle. The same run moved the replaced feedback edge by -5.8 ps at 4.0 GHz and -4.7 ps at 4.4 GHz with the window open against the same deck with injection off.

The closing edge is timed from the ring's own replaced edge, which it follows by 96 to 106 ps at 4.0 GHz while the reference moved by 26 ps against that edge. The next feedback crossing follows the injected edge, so its distance to the closing edge shrinks as the reference comes earlier, and for the earliest reference the closing edge lands 4.0 ps after it at 4.0 GHz and 3.9 ps after it at 4.4 GHz.

The delay from the reference edge to the injected I edge grew by 9.3 ps at 4.0 GHz as the error went from +8.3 to -8.8 ps, so the transfer slope is negative and far outside 0.3 ps/ps. The saved nodes split that growth in two about equal parts. The reference's own path to the mux held within 0.15 ps. From the mux to the injected stage-1 crossing the delay grew by 4.8 ps, which happens before the closing edge, as the reference came 77 to 50 ps after the stage-1 crossing at which sel had opened. From the stage-1 crossing to the I crossing it grew by 4.7 ps, while the closing edge moved from 35 to 10 ps ahead of the I crossing. At 4.4 GHz the two parts were 3.4 and 4.6 ps. This run does not separate the opening edge's charge from the stage's own recovery after that crossing.

At 2.8 GHz a runt window of 49 to 51 ps came ahead of every real window. A local run of the same window deck, with the divider and the select generator's nodes saved, shows why. The window is the AND of `open` and ckp (q), and `open` is clocked by ckn (qb). At band code 3 the slow fall of p2 keeps q high for 74 ps after qb has risen, so `open` rises 34 ps after qb, while q is still high, and sel opens 12 ps before q falls. The runt passes the low reference to stage 1 in the wrong half cycle. The ring then lost its count, giving 17, 8 and 15 periods in the reference cycles, and no counted reference edge was held by a window. The replaced edge of the first real window came 122 ps later than with injection off (the comparison by edge count of commit ca02798, applied to the saved waveforms, since the run's own comparison by nearest edge stopped at a quarter period).

The fix is the one that finding R11 of the design review asks for: every sel edge at least 15 ps from the feedback and stage-1 crossings over 2.8 to 4.4 GHz, a closing edge timed from the reference edge, and an `open` that settles only while ckp is low at every ring frequency.

The select generator that followed this run times both sel edges from stage 1 instead, and it carries a load dummy of the injecting mux; its taps and figures are in the design-failure note on the stage-1 taps.
