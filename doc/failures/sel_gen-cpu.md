# sel_gen: bench CPU time

## 1 Cost

The sel_gen bench makes four transistor runs of the whole timing path a corner (about 384 BSIM-CMG instances each): a calibration and a reference train at 2.8 GHz and at 4.4 GHz, at a largest step of 2 ps. On commit e3e7c96 it took 298, 337 and 299 s of CPU at tt, ss and ff in the local runs of section 6, and 325 s in an earlier `signoff sim` run of the same commit at tt with seven benches sharing the machine. The planted fault miss_strobe_at_opening runs it again at every corner.

Every run sits at its largest step for 76% of its steps (tt), so the cost follows the simulated time, 74.8 ns a corner. Three things made that time longer than the windows need:

- Each run waited a whole reference period (5.7 ns at 2.8 GHz, 3.6 ns at 4.4 GHz) before its release edge.
- The calibration ran 0.4 reference period past its window, and a train 0.1 reference period past its last miss reading.
- The ring nodes came from pulse sources. Every corner of a pulse (eight a ring period) is a breakpoint, after which ngspice cuts the step to a tenth and restarts the integration at first order. The 2.8 GHz calibration at tt, whose corners are all kept, took 3,684 points on commit 925df7b against 3,254 on commit e321de5, which keeps none.

## 2 Fix

- The release edge comes 0.3 ns after the start, rounded up to whole ring periods (one at 2.8 GHz, two at 4.4 GHz), and align falls half-way to it. Every run stops one ring period after its last reading, which is the calibration's second reference edge or a train's last reference fall.
- The ring nodes come from B sources with the same trapezoid, which set no breakpoints. A PWL source on its own node puts a breakpoint at every ring corner through the calibration and from three ring periods ahead of to two after each train edge that a window follows. The windows are therefore read on the steps that the pulse sources gave, and a window outside those spans fails the bench.
- Every run's log ends with ngspice's usage, through an optional argument of the shared runner, so points and iterations can be read from it.

Nothing else changed: the same four runs, trains, largest step, saved vectors and measurements, and the planted fault still fails miss_flag_aligned (section 6).

## 3 Figures

The figures of the before and after runs are given in the table below. No figure moved by more than 0.004 ps (sel_margin_offset_ref_2g8_t at ss, 0.127286 to 0.127275 T), and the rows' figures moved by at most 0.0002 ps, so no finer reference was needed.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| sel_margin_2g8_ps | 19.703 | 19.703 | 20.2126 | 20.2126 | 17.8914 | 17.8914 |
| sel_margin_2g8_t | 0.18035 | 0.18035 | 0.165386 | 0.165386 | 0.192557 | 0.192557 |
| sel_margin_offset_ref_2g8_ps | 19.7045 | 19.7045 | 20.2184 | 20.2184 | 17.8413 | 17.8413 |
| sel_margin_offset_ref_2g8_t | 0.171034 | 0.171034 | 0.127286 | 0.127275 | 0.190967 | 0.190967 |
| select_delay_min_2g8_ps | 19.703 | 19.703 | 20.2126 | 20.2126 | 17.8914 | 17.8914 |
| select_delay_max_2g8_ps | 21.6964 | 21.6964 | 27.6775 | 27.678 | 17.9293 | 17.9293 |
| window_width_min_2g8_t | 0.494419 | 0.494419 | 0.47913 | 0.479128 | 0.499894 | 0.499894 |
| window_width_max_2g8_t | 0.494599 | 0.494599 | 0.479764 | 0.479761 | 0.500071 | 0.500071 |
| window_on_edge_2g8 | 1 | 1 | 1 | 1 | 1 | 1 |
| window_centre_2g8_t | 0.0843218 | 0.0843218 | 0.102837 | 0.102837 | 0.0699958 | 0.0699958 |
| miss_late_2g8 | 1 | 1 | 1 | 1 | 1 | 1 |
| miss_early_2g8 | 1 | 1 | 1 | 1 | 1 | 1 |
| miss_aligned_2g8 | 0 | 0 | 0 | 0 | 0 | 0 |
| sel_margin_4g4_ps | 20.6006 | 20.6004 | 24.4531 | 24.4531 | 17.6277 | 17.6277 |
| sel_margin_4g4_t | 0.149112 | 0.149112 | 0.147214 | 0.147213 | 0.159275 | 0.159275 |
| sel_margin_offset_ref_4g4_ps | 20.4922 | 20.4922 | 18.0068 | 18.0069 | 17.5246 | 17.5245 |
| sel_margin_offset_ref_4g4_t | 0.104537 | 0.104543 | 0.0792298 | 0.0792302 | 0.140412 | 0.140412 |
| select_delay_min_4g4_ps | 20.6006 | 20.6004 | 24.4531 | 24.4531 | 17.6277 | 17.6277 |
| select_delay_max_4g4_ps | 21.1741 | 21.1741 | 25.3339 | 25.3339 | 18.1443 | 18.1443 |
| window_width_min_4g4_t | 0.502214 | 0.502207 | 0.496125 | 0.496124 | 0.501937 | 0.501937 |
| window_width_max_4g4_t | 0.502899 | 0.502899 | 0.496991 | 0.496991 | 0.502876 | 0.502876 |
| window_on_edge_4g4 | 1 | 1 | 1 | 1 | 1 | 1 |
| window_centre_4g4_t | 0.129477 | 0.129477 | 0.152773 | 0.152773 | 0.109342 | 0.109342 |
| miss_late_4g4 | 1 | 1 | 1 | 1 | 1 | 1 |
| miss_early_4g4 | 1 | 1 | 1 | 1 | 1 | 1 |
| miss_aligned_4g4 | 0 | 0 | 0 | 0 | 0 | 0 |
| sel_margin_ps | 19.703 | 19.703 | 20.2126 | 20.2126 | 17.6277 | 17.6277 |
| sel_margin_t | 0.149112 | 0.149112 | 0.147214 | 0.147213 | 0.159275 | 0.159275 |
| miss_aligned | 0 | 0 | 0 | 0 | 0 | 0 |
| miss_offset | 1 | 1 | 1 | 1 | 1 | 1 |

## 4 Cost

The cost of each corner is given in the table below. Points and iterations are ngspice's accepted time points and transient iterations summed over the four runs, and they do not depend on the load. CPU is user plus system time of the whole bench by `/usr/bin/time`, on a machine that other workers shared, so it moves with their load.

| Corner | Simulated, before / after | Points, before / after | Iterations, before / after | CPU, before / after |
|---|---|---|---|---|
| tt | 74.8 / 54.1 ns | 43,732 / 29,092 (66.5%) | 147,165 / 99,503 (67.6%) | 297.8 / 192.2 s (64.5%) |
| ss | 74.8 / 54.1 ns | 43,732 / 29,092 (66.5%) | 140,483 / 95,113 (67.7%) | 336.5 / 193.2 s (57.4%) |
| ff | 74.8 / 54.1 ns | 43,699 / 29,077 (66.5%) | 151,876 / 103,019 (67.8%) | 298.8 / 205.6 s (68.8%) |

## 5 Limit

The bench is not halved. At 2.8 and 4.4 GHz the divider counts 16 ring periods from the release edge to the first window and between windows, so each frequency needs one reference period for the calibration's window, four for the train's windows and half a period to the last miss reading, 51.4 ns a corner against 74.8 ns before. At a largest step of 2 ps about two thirds of the points therefore remain. Halving would need more than one window fewer at each frequency, which drops a check, or a longer step, which moves figures. The following were tried and not kept:

- B sources without any marks (commit e321de5) took 27,297 points at tt (62.4% of before), but moved figures by up to 0.093 ps at ss and 0.157 ps at ff. Against a 1 ps run of the bench of commit e3e7c96 at ss, sel_margin_t, a row, moved from 0.020 ps off the reference to 0.080 ps off, 1.2% of its margin, so the marks were added.
- A largest step of 4 ps on the bench of commit e3e7c96 at ss took 24,833 points and moved figures by up to 0.41 ps against the 1 ps run (2 ps: 0.087 ps).
- `.options klu` and `.options bypass=1` on the 4.4 GHz calibration deck of commit e3e7c96 at tt left its 5,237 points and 17,827 iterations unchanged.

The 2 ps step itself is short of the plan's rule for a largest step at tt. Against the 1 ps run there, the rows' figures are 0.044 ps (sel_margin_ps) and 0.068 ps (sel_margin_t) off, but sel_margin_offset_ref_4g4_ps and sel_margin_offset_ref_2g8_t, which no row judges, are 0.122 and 0.120 ps off. At ss every figure is within 0.087 ps. A shorter step was not run, because it costs points in proportion.

## 6 Runs

All runs were made in this worktree, one at a time, on the corner files that signoff wrote.

- Before: `signoff sim signoff/cirmo.toml sel_gen --corner CORNER` at tt, ss and ff on commit e3e7c96, under `/usr/bin/time`. Points and iterations come from the same decks run again by ngspice with `rusage all` added.
- After: the same command at tt, ss and ff on commit 925df7b.
- B sources without marks: the same command at tt, ss and ff on commit e321de5 (198.7, 214.4 and 233.0 s of CPU).
- Planted fault: the same command at tt in an export of commit 925df7b with `faults/miss_strobe_at_opening.patch` applied. It printed miss_aligned 1 and miss_offset 0 (the aligned windows flagged and the early ones not, at both frequencies), so miss_flag_aligned and miss_flag_offset failed, and every other figure was within 0.002 ps of the product's.
- References: `python3 -m benches.sel_gen` of an export of commit e3e7c96 with `MAX_STEP` set to 1 ps (tt and ss) or 4 ps (ss), run outside signoff on the header and cells of the signoff runs above.
- Options: the 4.4 GHz calibration deck of the tt run before, run by ngspice with `.options klu` and with `.options bypass=1`.
