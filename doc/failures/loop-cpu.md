# Loop: bench CPU time above its budget

## 1 Design

The loop bench runs, at one corner, the band search on the ring deck, the settling of bias and pump, the detector trim search in the core deck with cal_en high (five successive-approximation steps, one deck a step), a free-running run of the core that places the reference (one or two attempts, each after its own bias settling), and the closed-loop transient. The closed-loop transient runs 53 reference cycles (1 with the divider held, 18 in the acquisition gear, 34 in tracking), and static error, spur and power are taken over its last 32 cycles. Its time points are pinned at the 2 ps largest step, so its cost grows with its length, at about 36 s of CPU a reference cycle at tt.

## 2 Failure

In the CI run of commit 2f3e3f4 the loop bench took 3,702 s of CPU at tt and 3,614 s at ss, about twice the 30 minutes that a corner may take.

## 3 Cost of each part

The table below gives the cost of each part at tt before and after the change of section 4. The "before" column is the CI run of commit 2f3e3f4, in which only the closed-loop transient and the whole bench were timed in CPU. Its other parts are wall times from the file times of that run, on a machine that other simulations shared. The "after" column is a local run of commit 71bc6a2 (`benches.loop` on a corner from `cirmo.loopdeck.local_corner("tt", ...)`, `OMP_NUM_THREADS=1`, timed by `/usr/bin/time`), with its parts as wall times on a lightly loaded machine and the closed-loop transient in CPU. That run had 21 tracking cycles (40 in all), which section 5 takes back.

| Part | Before | After |
|---|---|---|
| Band search, 7 ring decks | about 70 s | 58 s |
| Bias settling, each run | 40 s | 29 s |
| Trim search, 5 steps | 994 s (13.6 ns a step) | 329 s (5.6 ns a step) |
| Free-running run, each attempt | 257 s | about 170 s (2 attempts) |
| Closed-loop transient | 2,476 s CPU (53 cycles, 106,671 points) | 1,456 s CPU (40 cycles, 80,515 points) |
| Whole bench | 3,702 s CPU | 2,281 s CPU (user 2,276 s, system 5 s) |

## 4 Trim search

A trim step used to count the decisions of 3 reference cycles after 1 settling cycle. In a noiseless transient the decision does not change once the first has settled. Every one of the 15 core steps of the CI run of commit 2f3e3f4 (tt, ss and ff) repeated its second decision in its third and fourth cycle, while the first cycle differed in 2 steps at ss. A step of the core deck now counts the single cycle after the settling one (`CORE_COUNT_REFS`), which shortens a deck from 13.6 to 5.6 ns. The search is still the logic's successive approximation over all 5 bits in the core deck with cal_en high, and the count is odd, so a step never ties. The pd bench keeps its own count of 3.

The bench's run of commit 71bc6a2 ended on trim code 16 (codes 16, 24, 20, 18 and 17 tried), with both cycles of every step giving the same decision. The same search with 3 counted cycles (`cirmo.detector.core_trim_search` with `CORE_COUNT_REFS` set to 3), run on its own on the same commit and corner after the same band search and bias settling, found the same code with the same decisions, as the table below shows.

| Search | Code | Decisions | Time of the search |
|---|---|---|---|
| 1 counted cycle, in the bench | 16 | late at 16, early at 24, 20, 18 and 17 | 329 s wall |
| 3 counted cycles, on its own | 16 | late at 16, early at 24, 20, 18 and 17, each 3 of 3 | 592 s CPU |

## 5 Tracking length

A closed run of 40 reference cycles (21 in tracking) with 16-cycle windows was tried and is not kept. The injected-edge error still slews through the tracking gear, in the CI run of 53 cycles as well as in the 40-cycle run, so a shorter run reads the slew at an earlier point. The table below gives the error at the first tracking cycle (20) and at the last cycle of each run's window.

| Run | Corner | I, cycle 20 | I, last | Q, cycle 20 | Q, last |
|---|---|---|---|---|---|
| CI run of 2f3e3f4, 53 cycles | tt | 5.7 ps | 4.5 ps (cycle 51) | 0.5 ps | -3.4 ps (cycle 51) |
| CI run of 2f3e3f4, 53 cycles | ss | 4.2 ps | 2.8 ps (cycle 51) | 9.4 ps | 7.9 ps (cycle 51) |
| Run of 71bc6a2, 40 cycles | tt | -0.5 ps | -3.5 ps (cycle 38) | 2.7 ps | 0.5 ps (cycle 38) |

In the 40-cycle run the error on I moved by about -0.15 ps a cycle to the end, and its static error over the last 16 cycles read 2.39 ps. The 13 cycles that the shorter run leaves out would have moved that figure by about 2 ps at the same rate. The figures of that run were 19 locked cycles on I and Q, static error 2.39 ps (I) and 1.36 ps (Q), spur -33.21 dBc (I) and -34.77 dBc (Q), and 0.228 mW. The CI data of 2f3e3f4 cut to 40 cycles and measured over 16 cycles moved the static errors by up to 0.6 ps and the spurs by up to 1.5 dB against the 32-cycle figures of the same run. The bench therefore keeps 34 tracking cycles and 32-cycle windows.

## 6 Result

With the leaner trim search and the full closed-loop run, the bench is estimated at about 2,750 s of CPU at tt (the 2,281 s of the run of 71bc6a2 plus 13 cycles at 36.4 s). This estimate has not been run, and it is still above the 30 minutes of a corner. The closed-loop transient of 53 cycles alone costs about 1,930 s, so the budget can only be met by the fallback of the specification, a transistor run started in lock, which needs a lock voltage from the loop model. The loop also does not settle within 34 tracking cycles, so the static error and spur of the full run are taken on a slewing loop as well.
