# Loop: largest time step of the core runs

## 1 Failure

The core runs of the loop bench used a largest step of 2 ps, which was never compared with a finer step. Every run is pinned at its largest step for almost all of its points, so that step sets both the cost and the accuracy. Against a 1 ps step, 2 ps moved the injected-edge errors of the open-loop sweep by up to 0.20 ps and those of the closed run by up to 0.16 ps, more than the 0.1 ps that a figure may move.

## 2 Runs

All runs were local runs at tt on the circuits of commit b7c6680 with the sweep and loop code of commit ae1213d (at 2 ps the closed run used the gear drop of that commit), on a corner from `cirmo.loopdeck.local_corner`, trim code 21 and the band of the loop bench's own search (code 22 at 4.4 GHz, code 17 at 4.0 GHz). The sweep run is the bench's 4.4 GHz sweep (a run with the window held closed, then the lead and the five points at -15, -6, 0, 6 and 15 ps). The closed run is the bench's start (a run with the window held closed at the start voltage) and a closed loop of 3 acquisition and 3 tracking cycles. Each step got its own start voltage and placement, as the bench makes them.

The sweep figures are compared with the 1 ps run in the table below (ps unless stated).

| Figure | 1 ps | 1.5 ps | 2 ps | 3 ps |
|---|---|---|---|---|
| Error at -15 ps | -24.622 | -24.678 | -24.724 | -24.858 |
| Error at -6 ps | -15.725 | -15.761 | -15.827 | -16.150 |
| Error at 0 ps | -9.576 | -9.614 | -9.715 | -9.885 |
| Error at +6 ps | -3.558 | -3.637 | -3.684 | -3.752 |
| Error at +15 ps | 5.805 | 5.731 | 5.600 | 5.608 |
| Largest delay change | | 0.030 | 0.087 | 0.198 |
| Lead delay | 113.354 | 113.297 | 113.292 | 113.319 |
| transfer_slope_4g4 (ps/ps) | 0.0810 | 0.0817 | 0.0732 | 0.0808 |
| window_load_shift_4g4_ps | 4.168 | 4.183 | 4.197 | 4.272 |
| Ring period | 227.795 | 227.802 | 227.816 | 227.859 |
| Largest change | | 0.079 | 0.205 | 0.425 |
| Time points, both runs | 28,591 | 19,113 | 14,371 | 9,641 |

The closed run moved as the table below gives, each figure against the 1 ps run.

| Figure | 1.5 ps | 2 ps |
|---|---|---|
| Start error a cycle (11.914 ps at 1 ps) | -0.008 | -0.017 |
| First reference at the mux against the replaced edge (11.681 ps at 1 ps) | 0.000 | -0.010 |
| Largest change of e_k on I, 7 injections | 0.052 | 0.127 |
| Largest change of e_k on Q, 7 injections | 0.045 | 0.157 |
| Time points of the closed loop | 20,884 | 15,701 |

## 3 Fix

Every core run of the sweep and of the closed loop now takes a largest step of 1.5 ps (`cirmo.sweep.MAX_STEP`), which moved no figure by more than 0.08 ps. The runs with the window held closed must take the step of the runs placed from them, because the phase of a free ring after 5 ns depends on the step by about 1 ps and the bench compares their crossings to 0.1 ps. A 1.5 ps step costs about 1.3 times the points of 2 ps. The calibration keeps 2 ps, since it gave the same code and decisions as a 1 ps run (section 4), and the ring probes of the band search keep the 2 ps of the tuning deck, since only the code and a fine voltage that the core's own period corrects come from them.

## 4 Calibration

The trim search in the core deck (five steps, cal_en high, band code 17, fine input 0.3851 V) found code 21 at 2 ps and at 1 ps, with the same decisions at both steps: late at 16, early at 24, late at 20, early at 22 and late at 21. It took 236 s of CPU at 2 ps and 367 s at 1 ps, on a machine that other simulations shared.
