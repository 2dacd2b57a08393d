# Divider bench: CPU time

## 1 Cost

The divider bench simulates three decks a corner, at 2.8, 4.4 and 20 GHz, since both dividers pass at all three and the bisection then stops. Each deck holds 375 BSIM-CMG instances, 250 of them in the select generator that loads the divider's outputs. Each run counted from one whole divide-by-16 period after the reset release and stopped 4.5 output periods later, and its largest step was a 60th of the input period, held to at most 2 ps. The 2.8 and 4.4 GHz runs sat on that 2 ps step for almost every point and took three quarters of the points.

## 2 Fix

- The count starts 8 input periods after the release. The first output edge after the release comes 0.4 to 2.4 input periods after it at every corner and frequency, and the first output period of both dividers is short at 20 GHz (15.7 to 15.8 input periods), so the counted edges stay those of the former start. The run stops one output period after the three counted ones, which holds four output edges at any phase. The former window happened to hold four divide-by-16 periods and eight prescaler periods, and the new one holds three and seven, against the three that the bench asks for.
- The largest step is a 60th of the input period at every frequency, and `chgtol` is 0.1 fC in place of the default 10 fC, which is larger than every charge in the deck and never shortens a step. Fixed steps of 3.8 to 5 ps stopped on their time step at ff at 2.8 and 4.4 GHz (node `inp`, the clock input), as did 5.95 ps at tt, while 3 ps ran. With 0.1 fC the truncation error shortens the steps at the edges, and no run stopped. With 0.3 fC the 2.8 GHz run stopped at ff.
- The sweep's grid, start, top and order are unchanged.

## 3 Figures and cost

The table below gives every printed figure and the cost before and after. Each run is `PATH=$PWD/.venv/bin:$PATH OMP_NUM_THREADS=1 signoff sim signoff/cirmo.toml divider --corner CORNER` under `/usr/bin/time`, on commit e3e7c96 (before) and 7a16668 (after, whose divider bench is that of the later commits of this change), transistors. Points and Newton iterations are those of the three decks, each run again alone with `rusage all`. Other simulations shared the machine, so the CPU seconds carry about ±25%.

| Corner | fmax_div16_ghz, fmax_prescaler_ghz, fmax_ghz | Points | Iterations | CPU (user and system) |
|---|---|---|---|---|
| tt before | 20, 20, 20 | 34,531 | 101,070 | 203.3 s |
| tt after | 20, 20, 20 | 19,587 | 65,146 | 149.9 s |
| ss before | 20, 20, 20 | 34,531 | 102,563 | 181.1 s |
| ss after | 20, 20, 20 | 17,853 | 58,928 | 106.0 s |
| ff before | 20, 20, 20 | 34,531 | 99,835 | 205.2 s |
| ff after | 20, 20, 20 | 20,595 | 68,445 | 114.5 s |

Both runs printed the same notes at every corner: each divider divides at 2.8, 4.4 and 20 GHz and still divides at 20 GHz, the end of the sweep.

## 4 Accuracy

No figure moved. The edges that the check counts were compared with a run of the same 2.8 GHz deck at tt at a fixed 1 ps step. At the former 2 ps the d3 and pre_clk crossings were within 0.27 ps of it, and with the new step within 1.01 ps, 0.3% of the 357 ps input period, while the clock crossings q and i stayed within 0.07 ps. The 20 GHz run, whose step did not change, was within 0.06 ps of a 0.5 ps run before and after. A count changes only when an output edge moves across a clock edge, and in the runs after the change every output edge lay at least 45 ps from a clock edge at 2.8 and 4.4 GHz, and at least 4.8 ps at 20 GHz (ff).

## 5 Limit

The bench stays above half of its former cost, at 58 to 69% of the Newton iterations. The three runs now cost about the same, each near 72 input periods at 60 steps a period, and the 20 GHz run did not change apart from its shorter window. Two thirds of every deck's instances are the select generator, which only loads the dividers' outputs and clocks here. A lighter load would take `sel_gen` and `inj_mux` out of the deck that the bench's cell list names, which this change does not do.
