# Model: CPU time of the fit's block runs

## 1 Design

At each corner the model bench fits the loop model to lean runs of the blocks before it runs the model's rows. The fit runs eight ring probes on the tuning deck, one packet run of the pump, the detector's trim search with its lead and offset bisection on the pd deck, the ring's reference and kicked transients with 72 `.noise` runs at 12 bias points, and the edge runs and `.noise` runs of the detector, the reference path and the fine input. Every fitted parameter feeds the rows `random_jitter`, `loop_bandwidth`, `lock_time`, `monitor_count` and `reference_loss` and the parameter files that the logic bench reads.

## 2 What was changed

Two changes leave every deck that the fit still runs as it was, so every fitted parameter and every printed figure stays the same to the last digit.

- The detector offset is bisected from a bracket of one sixteenth of the pd bench's 60 ps, centred where the bench's is and with its ends on the bench's grid of feedback shifts (0.234 ps), so four rounds end on the same pair of shifts as the bench's eight. When the bracket misses the turn it moves by its own width, at most twice, and then the whole bracket is bisected with the shifts already run reused. At tt and ff the first bracket held the turn (6 runs in place of 10). At ss the feedback-to-reference time does not follow the shift one for one, the turn lay 28 grid steps above the centre, and the bracket moved twice (8 runs).
- The reference path's edge run is the detector's first alignment run with other vectors saved, so one run at the first lead now saves the vectors of both estimates.

## 3 Figures and cost

The runs below were `PATH=$PWD/.venv/bin:$PATH OMP_NUM_THREADS=1 signoff sim signoff/cirmo.toml model --corner CORNER`, on commit e3e7c96 before and on commit 18b3d87 after, on this machine while other workers ran benches (load 5 to 9 on 8 cores). Every figure is from transistors, or the model fitted to them, and the noise figures are estimates. The after runs printed every figure that the before runs printed, to every digit, at every corner, and wrote the same parameter files byte for byte. The table gives those figures.

| Figure (before = after) | tt | ss | ff |
|---|---|---|---|
| ring_probes, ring_fit_error_pct | 8, 0.13646 | 8, 0.104272 | 8, 0.182397 |
| code_4g0, vfine_4g0, kvco_mhz_per_v | 15, 0.333883, 1624.25 | 23, 0.34987, 979.157 | 9, 0.341831, 2176.24 |
| packet_acq_mv, packet_trk_mv | 0.468613, 0.0587462 | 0.413742, 0.0524071 | 0.555331, 0.0726584 |
| trim_code, detector_offset_ps | 15, 0.0246935 | 19, -0.353484 | 13, 0.688192 |
| detector_noise_ps, reference_jitter_ps | 0.192129, 0.134102 | 0.402745, 0.232249 | 0.100049, 0.0858611 |
| ring_period_jitter_fs, ring_kicks | 549.623, 24 | 538.545, 24 | 523.542, 24 |
| fine_noise_nv_rthz, fine_flicker_corner_hz | 78.9859, 31462.8 | 99.7433, 37216.4 | 65.5631, 28111 |
| rj_ps | 1.35123 | 1.24014 | 1.39396 |
| rj_ring_ps, rj_fine_ps | 1.13863, 0.728729 | 1.11085, 0.51275 | 1.09351, 0.884953 |
| rj_detector_ps, rj_reference_ps | 0.0545248, 0.143604 | 0.0547499, 0.221313 | 0.0560218, 0.110319 |
| dither_noiseless_ps | 0.0275331 | 0.0179652 | 0.0336205 |
| loop_bw_175_mhz, loop_bw_250_mhz, loop_bw_275_mhz | 1.26866, 1.14012, 1.09574 | 0.857091, 0.614039, 0.524862 | 1.81514, 2.24349, 2.03736 |
| loop_bw_mhz, lock_time_us | 1.26866, 3.24083 | 0.857091, 4.34281 | 2.24349, 2.25834 |
| monitor_error_counts, watchdog_refs, case_misses | 0, 6.53292, 0 | 0, 6.85817, 0 | 0, 6.34274, 0 |

The transient time points and Newton iterations below were read by running each deck of those runs again with `rusage all`, and they do not depend on the load. The `.noise` and `.dc` runs, about 10 s a corner, are left out, since they did not change.

| Part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Ring law, 8 runs (points, iterations) | 12,968, 39,856 | same | 12,968, 38,878 | same | 12,968, 41,390 | same |
| Pump, 1 run | 16,340, 36,147 | same | 16,340, 36,405 | same | 16,340, 36,002 | same |
| Ring noise transients, 2 runs | 12,510, 38,749 | same | 12,547, 37,595 | same | 12,547, 39,873 | same |
| Detector trim, lead and offset (runs) | 16 | 12 | 16 | 14 | 16 | 12 |
| Detector trim, lead and offset (points, iterations) | 25,104, 77,992 | 21,552, 66,905 | 25,114, 77,928 | 23,348, 72,428 | 25,082, 77,914 | 21,538, 66,927 |
| Edge runs of detector and reference (runs) | 4 | 3 | 4 | 3 | 3 | 2 |
| Edge runs (points, iterations) | 2,696, 7,334 | 2,022, 5,508 | 2,696, 7,483 | 2,022, 5,637 | 2,023, 5,313 | 1,349, 3,545 |
| Fit transients (iterations) | 200,078 | 187,165 | 198,289 | 190,943 | 200,492 | 187,737 |

The CPU that the runs printed and that `time` read is given below. Commit 594d0b7 ran the same decks as commit 18b3d87 at tt and ff, and 18 detector runs at ss, where its bracket fell back to the whole one at once. The CPU of the same decks moved by up to 60 s between runs, because of the load, so the iterations above are the measure of the change (6.5%, 3.7% and 6.4% fewer at tt, ss and ff).

| CPU (s) | tt | ss | ff |
|---|---|---|---|
| Fit, ngspice (bench_cpu_s), before | 225.2 | 224.7 | 188.6 |
| Fit, ngspice, after (commit 18b3d87) | 233.9 | 255.8 | 180.7 |
| Fit, ngspice, after (commit 594d0b7) | 173.5 | 193.0 | 184.3 |
| Whole bench, user and system, before | 258.0 | | |
| Whole bench, user and system, after (commit 18b3d87) | 269.6 | 289.7 | 213.1 |
| Whole bench, user and system, after (commit 594d0b7) | 205.5 | 221.6 | 218.6 |

On the planted fault (faults/acquisition_gate_without_boost.patch applied to an export of commit 18b3d87, the same command at tt) the bench printed lock_time 6.3207 us against at most 5 us, so the row failed as it must, and reference_loss had no figure.

## 4 What was tried and not kept

The ring law probes meet the plan's rule for a largest step at 3 ps, which was tried first (commit 8deb570). The table gives the period of single probes against a 1 ps step (one-off runs of the tuning deck, commit e3e7c96 code).

| Probe | Period at 1 ps (ps) | 2 ps | 3 ps | 3.5 ps | 4 ps |
|---|---|---|---|---|---|
| tt, code 31, 0.50 V | 180.842 | +0.022 | +0.082 | +0.120 | +0.155 |
| tt, code 9, 0.35 V | 291.267 | +0.006 | +0.044 | | +0.035 |
| ff, code 31, 0.50 V | 151.769 | +0.014 | +0.036 | +0.048 | +0.054 |
| ss, code 2, 0.35 V | 420.772 | +0.007 | +0.011 | | |

The law moved the ring table by less than 0.04%, but the model's rows do not follow the table smoothly. With every other parameter of the baseline fit at tt, in one-off runs of the model's cases, a table scaled by 1.0001 gave lock_time 3.2521 us, watchdog_refs 6.3462 and loop_bw_175_mhz 1.1752, and one scaled by 0.9999 gave 2.8298 us, 6.0965 and 1.2788. A row then moves by far more than 1% of its margin, and the rule needs the new figure to be at least as close to a 1 ps reference as the old. The table gives the rows with the law fitted at each step in place of the baseline table (one-off runs of the fit and the model's cases, commit 8deb570 code).

| Law step | Corner | vfine_4g0 (V) | lock_time_us | watchdog_refs | loop_bw_175, 250, 275 (MHz) |
|---|---|---|---|---|---|
| 1 ps | tt | 0.333788 | 3.2526 | 6.5341 | 1.2498, 1.0952, 1.0994 |
| 2 ps | tt | 0.333883 | 3.2408 | 6.5329 | 1.2687, 1.1401, 1.0957 |
| 3 ps | tt | 0.334083 | 3.2520 | 6.0967 | 1.2550, 1.2052, 1.0431 |
| 1 ps | ss | 0.349313 | 3.3209 | 6.8575 | 0.8282, 0.5969, 0.5408 |
| 2 ps | ss | 0.349870 | 4.3428 | 6.8582 | 0.8571, 0.6140, 0.5249 |
| 3 ps | ss | 0.350686 | 3.3098 | 6.8591 | 0.9274, 0.6407, 0.5329 |
| 1 ps | ff | 0.341894 | 2.2526 | 6.3415 | 1.6462, 1.9453, 1.7426 |
| 2 ps | ff | 0.341831 | 2.2583 | 6.3427 | 1.8151, 2.2435, 2.0374 |
| 3 ps | ff | 0.341663 | 2.2526 | 6.2788 | 1.5862, 2.2290, 1.9879 |

The 3 ps law lies farther from the 1 ps law than the 2 ps law does in watchdog_refs at tt and ff and in loop_bw_250_mhz at tt, so the probes went back to 2 ps (commit 594d0b7). Note that the 2 ps law gives a lock time at ss 1.0 us above that of the 1 ps law, 0.66 us from the limit.

The ring noise transients were run at larger steps at the code and fine voltage of each corner (one-off runs, commit e3e7c96 code). The empty slot's shift, the numerical floor that the estimate checks against 5% of the largest kick's shift, grew from about 1% at 2 ps to between 1.4% and 4.5% at 2.5 and 3 ps, where 3 ps cut the time points by a third. The table gives the estimates.

| Step | Corner | White jitter (fs) | Flicker coefficient (s²) | Floor against largest shift |
|---|---|---|---|---|
| 1 ps | tt | 546.77 | 5.264e-30 | 0.2% |
| 2 ps | tt | 549.62 | 5.304e-30 | 1.1% |
| 2.5 ps | tt | 551.48 | 5.407e-30 | 1.4% |
| 3 ps | tt | 547.69 | 5.276e-30 | 4.5% |
| 2 ps | ss | 538.54 | 6.276e-30 | 1.0% |
| 2.5 ps | ss | 538.07 | 6.249e-30 | 3.7% |
| 3 ps | ss | 539.20 | 6.325e-30 | 3.0% |
| 2 ps | ff | 523.54 | 3.778e-30 | 0.9% |
| 2.5 ps | ff | 523.48 | 3.783e-30 | 2.0% |
| 3 ps | ff | 524.90 | 3.815e-30 | 1.9% |

The step stays at 2 ps, because at 3 ps a fine voltage a fraction of a millivolt away could put the floor over its check. Sixteen kicks in place of 24 (8 phases a period) moved the white jitter at tt by -4.8% and the flicker by -3.3%, more than the 2% allowed, so the 24 kicks stay.

## 5 Found outside this block

- The pd deck's trim decisions depend on its largest step. At tt code 16 read early on the pd deck's 2 ps step and late on 1 ps, so the lean search ended on 16 at 1 ps (offset 0.042 ps) where it ends on 15 at 2 ps (one-off run, commit 18b3d87 code). A 4 ps step stopped on its time step at the reference edge (code 15, tt, commit e3e7c96 code).
- The pump's packet run (20 reference cycles, 80 ns at a 5 ps step, 16,340 points, 36,000 iterations) is the largest single run of the fit. Its cycles spend most of their 4 ns idle, and the run lies in the pump's deck module.
- The detector's runs in run mode stop 0.6 ns after the reference edge and the trim runs 0.6 ns after the second, with the decision read 0.5 ns after the edge. Both lie in the pd deck module.

## 6 Limit

The fit's cost could not be halved with its figures held. The ring law and the ring noise transients, about a fifth of the fit's iterations each, must keep their decks, because the rows move with any change of the ring table and the ring noise's floor check has no room at a larger step. The pump's run, the trim search and the lead come from the pump and pd deck modules, and the fit now runs each of their decks once. The edge runs are about 3% of the iterations. The rest of the bench, the model's rows and the fit's own Python, took 32 to 36 s of CPU a corner in the runs above.
