# Injection: placement of the open-loop sweep

## 1 Design

The loop bench makes the open-loop sweep once a corner, after it has calibrated the detector in the core. Each reference frequency gets a run with the window held closed (inj_en low, the deck otherwise the same) and one run of injections. The closed run gives the ring's period, the reference's delay to the mux and the replaced feedback edge, and every reference edge of the injection run is placed from them. The runs are listed in the table below.

| Run | Reference | Length | Gives |
|---|---|---|---|
| Window held closed, 175, 250 and 275 MHz | alignment pulse | alignment edge + 18 ring periods | period, reference delay, replaced edge |
| Injections, 250 MHz | alignment, lead on the replaced edge, then -T/8, -15, -6, -2, -1, 0, 1, 2, 6, 15 and +T/8 ps | last reference edge + 0.6 ns | transfer_slope_4g0, null_error_ps, window_load_shift_4g0_ps |
| Injections, 175 and 275 MHz | alignment, lead, then -15, -6, 0, 6 and 15 ps | as above | transfer_slope_2g8 and _4g4, window_load_shift_2g8_ps and _4g4_ps |
| Lead only, trim codes 0 and 31, 250 MHz | alignment, lead | lead + 0.6 ns | trim_shift_ps |

A run with the window held closed has no window, so the replaced edge is found from the window flop's inputs. The flop takes the decoded divider state (`hit`) on a rising edge of its stage-1 tap (`ta`), and the window then holds the first rising feedback crossing after that clock edge. At tt that clock edge comes 0.71 of a period ahead of the replaced edge at 4.0 GHz and 0.69 at 2.8 GHz, so the choice has margin both ways. Every injection run checks the result: its lead window must hold the feedback edge with the same count from the alignment edge, or the run gives no figure. The lead window also gives the window-open edge for window_load_shift, with the reference arriving on it as it does in the loop.

Each later reference edge comes 16 ring periods after the one before plus its offset, because an injection re-times the ring to its reference. The injected-edge error e_k is measured, so the offsets only set where the points fall. The slope takes the points placed within ±15 ps, and the detector's null is the midpoint of the errors of the two points between which the decisions turn from late to early, in order of error.

## 2 Checks that fail a run

A runt window (a sel pulse that holds no feedback edge), a lead window on another edge than the closed run's, or a feedback or stage-1 crossing that moves by more than 0.1 ps against the closed run before the lead window opens leaves the run without figures, and the reason is printed on stderr. A later window whose feedback node crosses more than once makes only its point no injection. In a development run at tt (circuits of commit b7c6680) the -T/8 point at 4.0 GHz did so: the early reference pulled the feedback node back across zero 9 ps after its crossing.

## 3 Findings while placing

The alignment pulse of the injection run must be exactly that of the closed run. A first version ended it 8 measured periods after its rise, against 8 nominal periods in the closed run. The fall, a few ps apart, moved every ring crossing by 0.18 to 0.34 ps from 3 ns on, at 4.4 GHz at tt, so the falling reference edge kicks the ring. With identical pulses, inj_en alone moved the crossings ahead of the window by 0.013 ps at 4.0 GHz and 0.019 ps at 4.4 GHz.

The first injection of the closed loop reads e_k of about -18 ps on I at tt with the reference placed 11.5 to 11.7 ps after the replaced edge, against -0.5 ps one cycle later. Its 15 preceding I edges begin about 1.3 ns after the start, around the divider's release, so the fit does not see the running divider's pattern. The bench therefore prints first_offset_ps, the first reference at the mux against the closed run's replaced edge, as the start's distance from lock, beside first_error_ps.

## 4 Runs

- Window flop inputs: window and closed runs of the 250 and 175 MHz decks at tt with `hit`, `ta`, `open`, `divrstb` and `d0` saved, trim code 21, 2 ps step, local runs on commit b7c6680.
- Alignment pulse: the 275 MHz sweep at tt at 2 ps in the time-step comparison before and after the change, and the two runs with identical pulses to 3.4 ns with every select-generator node saved.
- First injection: the closed runs of the time-step note and a development run of the bench at tt (2 acquisition and 2 tracking cycles).
