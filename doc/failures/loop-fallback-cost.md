# Loop: the two-run fallback costs as much as the closed run

## 1 Failure

The closed transistor run with the logic's lock detector took 2,109 to 2,495 s of CPU a corner in the CI run of commit 92c4d83, so the specification's two-run fallback applies. It was expected to bring the loop bench under its 2,400 s a corner. It does not: the settling run and the transistor run together cost about as much as the closed run that they replace.

## 2 Runs

Both runs were local `make loop CORNER=tt` runs on a machine that three to six other simulations shared, so every CPU figure is higher than on a machine that runs nothing else. The closed run is the loop bench of commit e3e7c96; the fallback is the loop bench of commit 2ce0b6d.

| Part | Closed run (e3e7c96) | Fallback (2ce0b6d) |
|---|---|---|
| Band search, bias and calibration | 405 s | 391 s |
| Open-loop sweep | 1,390 s | 1,296 s |
| Fits of the behavioural stage and dividers | | 136 s |
| Closed run, 63 reference edges, 170,986 points | 2,469 s | |
| Settling run, 57 reference edges, 162,030 points | | 1,558 s |
| Transistor run, 21 injections, 58,425 points, with its placement | | 985 s |
| Model | | 27 s |
| Whole bench | 4,264 s | 4,392 s |

## 3 Cause

Every run is pinned at its 1.5 ps largest step (design-failure note on the largest step), because the kit's OSDI devices add no truncation-error control, so the cost is the simulated time over 1.5 ps times the transistor instances times about three Newton iterations. The behavioural stage and dividers take 205 of the core's 775 instances out of the settling run, but the select generator (250), the pump (98), the detector (84), the reference buffer, the bias, the muxes and the output buffers (112) stay in transistors, so a time point of the settling run costs about 70% of one of the whole core. The settling run needs as many cycles as the closed run, because the logic changes the gear only after 32 clean cycles and 16 tracking cycles follow, and the transistor run adds 21 cycles of the whole core.

## 4 What was tried

- A larger step for the settling run. Against a 1 ps run of the same deck (tt, 8 reference edges), 1.5 ps moved e_k by up to 0.12 ps and 2 ps by up to 0.29 ps, so the settling run keeps the 1.5 ps of every core run (section 5).
- Truncation-error control with a larger largest step. On the ring bench's quadrature deck, run again by hand, every step of a run with a 4 ps largest step stayed at 4 ps whatever trtol was, so the OSDI devices do not limit the step.
- A DC operating point in place of the bias's 150 ns settling run (a script outside the project). It failed to converge at ff, and the run costs about 15 s.

## 5 Step of the settling run

The settling run keeps the 1.5 ps largest step of the core runs. On its deck with the fitted models (tt, 8 reference edges from 13 ps of error a cycle, built by a script outside the project from the bench's functions of commit 9a8b322), 1.5 ps moved the injected-edge errors against a 1 ps run by 0.05 to 0.12 ps, nearly the same at every cycle, and 2 ps by up to 0.29 ps. The 0.12 ps is above the 0.1 ps of the rule for a run's largest step. No row reads the settling run's errors to that precision (its agreement counts cycles, and the transistor run takes its period and the reference's lateness), so the step was not shortened, which would add half the run's cost.

## 6 In the CI run

The whole CI run of commit e45bce1 (clean clone, 8 cores, a machine that ran nothing else) took 17,213 s of CPU, and the loop bench in it:

| Part | tt | ss | ff |
|---|---|---|---|
| Band search, bias and calibration | 344 s | 339 s | 344 s |
| Open-loop sweep | 1,209 s | 1,168 s | 1,223 s |
| Fits of the behavioural stage and dividers | 141 s | 127 s | 119 s |
| Settling part (its run: reference edges, points, CPU) | 1,740 s (57, 162,030, 1,669 s) | 1,907 s (64, 180,888, 1,781 s) | 1,503 s (48, 135,872, 1,433 s) |
| Transistor part, 21 reference edges with its start runs | 972 s | 934 s | 972 s |
| Model | 28 s | 0 s | 31 s |
| Whole bench | 4,435 s | 4,475 s | 4,192 s |

A time point of the settling run cost 9.8 to 10.5 ms, against 13.6 to 15.1 ms in the closed runs of the CI run of commit 92c4d83, about 70%, as section 3 expects. Even where the settling run ends at the fewest edges the plan allows (48, at ff), the parts come to about 4,100 s, so 2,400 s needs every core run about 40% cheaper.

## 7 Open

The loop bench stays above its 2,400 s a corner and the whole CI run above 3 hours of CPU (`ci-cpu` in the pending list). A cheaper select generator (six flops of 26 instances each) would take about 100 instances out of the settling run and the transistor run, under 20% of their cost, and a shorter sweep would lose the grid that the plan gives the loop bench; neither is a change of the bench alone, and together they still do not reach 2,400 s at this cost a time point.
