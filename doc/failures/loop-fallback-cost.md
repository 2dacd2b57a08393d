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

## 6 Open

The loop bench stays above its 2,400 s a corner (`ci-cpu` in the pending list). A cheaper select generator (six flops of 26 instances each) or a shorter sweep would be needed; neither is a change of the bench alone.
