# Injection, third attempt: a stage with two inputs and one shaping copy, not landed

## 1 Failure

The third attempt at the rows `lock_tt`, `lock`, `static_phase_error` and `ref_spur` took on the two causes that the design review gives as R18 and R19: the sharp reference injects ahead of the ring's own edge, and the window's pass gates share charge with a ring node in transition (design-failure notes on the reference's shape and on the window's load shift). Two circuit changes were built and run locally, each on a branch of its own. Neither met its rows without losing a row that the product meets, so neither landed, and their commits are not in the project's history. The figures below are those of the local runs as they were recorded while the work went on; the netlists that made them are not kept, so they cannot be rerun from this repository.

## 2 Stage with two inputs (window shift)

The mux of pass gates ahead of stage 1 was removed. The delay cell took a second input pair: the feedback pair and the reference pair each drive input devices of their own, each behind a series device on sel or selb, into the same load. The feedback nodes then see only gates that do not switch, whichever input drives. The ring became the two stages and the detector's replica dummy; the injecting mux's load dummy and stage 2's dummy mux went, and the load capacitors went from 7 to 12 fins to keep the band.

| Local run (ring deck, select idealised as in the note on the window's load shift) | Shift of the replaced edge |
|---|---|
| tt, 2.8 GHz | -0.62 ps |
| tt, 4.0 GHz | +0.03 ps |
| tt, 4.4 GHz | +0.11 ps |
| ss | -0.02 ps |
| ff | -0.11 ps |

The ring bench on it read 2.04 to 5.97 GHz at tt, 2.05 to 5.20 GHz at ss and 2.17 to 6.80 GHz at ff, with 77 to 80% of band overlap and 0.86 to 0.98 ps of systematic I/Q error. It did not land, for four reasons found in those runs:

- the shift at 2.8 GHz at tt, -0.62 ps, is still outside the 0.5 ps of `window_load_shift`;
- the ring did not restart from a forced common mode at code 0: it stayed static at ff and started slowly at ss;
- the select generator's bench with the new stage as its load read a window margin of 0.123 T at ss, below the 0.125 T that the product meets now (0.147 T);
- the detector's replicas are inj_mux instances, which no longer stand for a path of the ring, so the pd bench's offsets no longer describe the core.

## 3 One shaping copy (reference shape)

One copy of the delay cell was placed between ref_buf and the reference inputs, on a mirror of the ring's tail bias, with the logic clock and the select generator fed from the buffered reference ahead of it, a sharper pair in ref_buf, a clock leg of the detector sized as the tap, run and park switches of 30 nm and a calibration switch of 20 nm. In the local runs:

- the pd bench's residual after calibration was 2.62 ps, against the 1.0 ps of `pd_offset` that the product meets now;
- the calibration in the core found code 17 where the pd bench found 28, so the bench no longer stood for the core's detector;
- the select generator's miss flag regressed at tt: a reference 0.3 T early was not flagged at 2.8 and 4.4 GHz (`miss_flag_offset`, met by the product);
- the detector's null in the core sat at +8.6 ps, most of it the window's shift on the pass-gate mux that section 2 removes.

## 4 Status

The circuits of commit bc15b37 stay in the product. The rows stay in `signoff/pending` with the best figures of the loop bench on those circuits and the count of three attempts. The two changes together are the way forward: the stage with two inputs takes the window's shift to about 0.1 ps at 4.0 and 4.4 GHz, and a shaping copy on the same stage then sees an injected edge of the ring's own shape. What stays open before that lands: a restart of the ring from a forced common mode at every corner, the select generator's margin at ss against the new stage's load, replicas of the detector built from the new stage, and the pd bench loaded as the core loads refp. Each needs the ring, sel_gen, pd and loop benches at tt, ss and ff.
