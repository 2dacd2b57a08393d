# Injection window: the window's switching moves the replaced feedback edge (open)

## 1 Failure

The injecting mux (Xmux1) passes the crossed feedback n2/p2 to stage 1 while sel is low and refp/refn while sel is high. Its load dummy (Xmuxd with a copy of stage 1) has sel and selb swapped, so that the feedback nodes carry a mux leg into a stage input with the window open and closed. Both are transmission-gate muxes. With the window open the replaced feedback edge still came 5.4 ps late in the core at tt and 4.0 GHz, against 0.5 ps for `window_load_shift`.

## 2 Split on the ring deck

The runs were made on the ring deck of `cirmo.benchdeck` at tt on commit b7c6680, at band code 17 and 0.3851 V of fine input, which `cirmo.tuning.find_setting` gives for 4.0 GHz on that deck (period 249.9 ps). The select was idealised: sel and selb came from PWL sources through the deck's `bench_drive` drivers, and in a scratch copy of `core/ring.sp` the load dummy had a select pair of its own, so that either mux could switch while the other stayed closed. refp was held low and refn high, the state of n2 and p2 after the falling feedback crossing. The window closed half a period after it opened. The replaced edge is the next rising crossing of n2 - p2, taken against the run in which nothing switched, and the step was 0.5 ps.

The table gives that shift for two openings. The first opens 15 ps after the falling feedback crossing. The second opens T/4 + 25 ps after it, where the select generator opens, 37.5 ps ahead of the replaced edge.

| Run | Opening 15 ps after the earlier crossing | Opening 87.5 ps after it |
|---|---|---|
| nothing switching | 0 | 0 |
| both muxes switching | -12.42 ps | +5.02 ps |
| load dummy alone | +1.68 ps | +8.73 ps |
| injecting mux alone | -21.84 ps | -4.39 ps |
| n2 at the opening | 0.357 V, falling | 0.195 V, rising |

No stage-1 or feedback crossing in the nanosecond ahead of either opening moved by more than 0.001 ps. The later opening gives the figures of finding R19 of the design review (+6.6, +10.2 and -4.3 ps at 3.87 GHz).

The early opening does not measure the load. Stage 1 is then still answering the earlier feedback edge, and the static reference hands it the final level of that edge at once, so the next stage-1 crossing and the replaced edge come early. Every other figure in this note uses the later opening, which comes after stage 1 has crossed.

## 3 Cause

Each part shares charge with a ring node or changes its load. When the injecting mux opens, its feedback gates take stage 1's input (2.0 fF and its wire) off n2 and p2, which then run lighter until the window closes, and stage 1 sees refp's rail level where it saw n2 at 0.195 V. The load dummy's feedback gates join n2 and p2 to its own inputs, which sat at refp's and refn's rail levels, so n2 is pulled down and p2 up as the charge is shared. The ring's nodes are in transition for most of the period, so no placement of the sel edges finds a node on which a pass gate can switch without moving it.

A pass-gate mux cannot be mended with a better load dummy. Two diagnostic runs on the same deck replaced the dummy's idle input, and then Xmux1's reference input as well, with ideal voltage-controlled copies of n2 and p2, which no product circuit can build. The table gives the shifts with the later opening.

| Idle inputs | Both | Load dummy alone | Injecting mux alone |
|---|---|---|---|
| dummy on a copy of n2 and p2 | +1.73 ps | +5.74 ps | -4.73 ps |
| dummy and Xmux1's reference on copies | +0.95 ps | +5.74 ps | -5.30 ps |

Even a dummy whose idle input follows the node exactly, with stage 1 seeing the ring's own level through the reference leg, leaves 0.95 ps. The rest comes from the swap of two pass gates on a node in transition.

## 4 Muxes of gates only

A mux whose inputs see only gates that are always on cannot move the feedback edge as sel switches. Five variants were run locally on the ring deck, in the working tree of commit c5191fd with each in place of `cells/inj_mux.sp` (and of `core/ring.sp` where the load dummy was dropped or the mux grounds moved). Every variant keeps the ports and both legs identical, and each leg regenerates its input, so the reference and the feedback reach stage 1 with edges of one shape.

| Variant | Circuit | Result |
|---|---|---|
| 1 | One clocked inverter a side (8 fins), each input driving the opposite output, load dummy kept | The ring never started. Every stage output stayed at 0.675 V and every mux output at 0 V (code 16, 0.35 V). |
| 2 | An inverter (4 and 4 fins) and a clocked inverter (8 fins, clock devices 16) a side, load dummy kept | The ring latched with stage-1 outputs at 0.310 V, stage-2 outputs at 0.674 V and the mux outputs at the rails (code 17, 0.385 V). |
| 3 | A NOR latch on each input pair (rvt, 8 and 8 fins of series pmos, 4 of nmos) and a clocked inverter, load dummy kept | Oscillates, 4.0 GHz at code 11 and 0.354 V. Window shift -0.093 ps, load dummy alone -0.005 ps, injecting mux alone -0.088 ps. At code 0 and 0.20 V every stage output stayed at 0.362 V. |
| 4 | Variant 3 with slvt series pmos, load dummy dropped | Window shift -0.151 ps at 4.0 GHz and -0.076 ps at 4.4 GHz at tt, +0.012 ps at 4.0 GHz at ss. Range of section 5 lost. |
| 5 | Variant 4 with each ring mux grounded through a copy of the stage's tail on the band code and fine input | 2.34 to 4.16 GHz at tt, 3.21 GHz at the top at ss and 2.91 GHz at the bottom at ff. |

The stage answers both inputs low with both outputs high, and both inputs high with both outputs near 0.31 V (0.36 V at code 0). A mux with gain ahead of it closes a common-mode loop around the two stages. With one inversion the ring rests with every stage output high, and with two it rests with the two stages apart. A NOR latch holds its state while both inputs are low, so neither rest is left open, but variant 3 still rested with both inputs high at code 0, because its threshold of 0.36 V at tt equals the stage's output there. The slvt pull-up of variant 4 puts the threshold at 0.419, 0.414 and 0.428 V at tt, ss and ff, near the ring's crossing level (a DC sweep of the gate alone). The load dummy was dropped in variant 4, because with the gates of variant 3 it moved the edge by 0.005 ps. The sel and selb lines then carry 64 fins of clock gate in Xmux1 alone, as they carried 64 fins of pass gate in the two muxes before.

## 5 Range of the ring with a regenerating mux

The stage's band comes from its starved tail acting on slow input edges. Behind a mux that regenerates the edge, the stage is faster at low bands and the mux adds a delay that no band changes, so the range closes from both ends. The table gives the split of a quarter period at ss, code 31 and 0.50 V.

| Mux | Frequency | Mux delay | Stage delay |
|---|---|---|---|
| pass gates (commit b7c6680) | 4.33 GHz | 4.9 ps | 52.8 ps |
| variant 3 | 3.59 GHz | 45.2 ps | 24.3 ps |
| variant 4 | 4.04 GHz | 37.5 ps | 24.5 ps |

The ring bench on variant 4 (`signoff sim signoff/cirmo.toml ring` on commit c5191fd with the variant in place) read fmin_ghz 2.61, fmax_ghz 4.03 and overlap_pct 65.3 at ss. At ff it failed, because at code 0 and 0.20 V the ring nodes swung only between 0.30 and 0.76 V at 3.71 GHz and the outputs did not switch. At tt, code 0 and 0.20 V gave 3.15 GHz, so 2.8 GHz is out of reach at tt as well. Starving the mux with the band (variant 5) slowed it at every code and spread the corners further.

## 6 Status

No variant meets `window_load_shift` and keeps the ring's range, so the mux and ring of commit b7c6680 stay in the product and the row stays open. The regenerating mux of variant 4 meets the shift wherever its ring can be tuned, by a factor of three or more. It needs a stage whose range holds with sharp input edges, which means a slower stage at code 0 at ff and a faster one at code 31 at ss than the present delay cell gives behind that mux (3.71 and 4.03 GHz against 2.8 and 4.4 GHz). The detector's replicas are inj_mux instances, so such a mux also changes the detector's clock and data paths, and the pd bench and the detector's trim range must be run again with it.
