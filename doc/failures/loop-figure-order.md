# Loop: a failed spur hid the lock count

## 1 Failure

In the CI run of commit 2f3e3f4 the loop bench at ff stopped without printing locked_refs. `cirmo.measure.phase_figures` computed the locked count, the static error and the spur of a phase together and returned them only once all three were known. At ff the ring slipped, the spur measurement found 16 output periods of 254.3 ps in a reference period and raised, and the locked count that had already been computed was lost with it.

## 2 Fix

The bench now prints every figure as soon as it is known. `cirmo.measure.report_phases` takes I, then Q, and reports locked_refs, the static error and the spur of each in turn, then the worse of I and Q for every figure that both phases have. A figure that cannot be computed is skipped and its reason kept, so the figures after it are still printed. The bench then reports its CPU time and exits with an error that lists every reason. Power, the first injected error and the lock plot are handled in the same way.

The figures that the bench prints are listed in the table below, in their order.

| Figure | Unit | Worse of I and Q |
|---|---|---|
| power_mw | mW | |
| locked_refs_i, static_error_i_ps, spur_i_dbc | cycles, ps, dBc | |
| locked_refs_q, static_error_q_ps, spur_q_dbc | cycles, ps, dBc | |
| locked_refs | cycles | fewer |
| static_error_ps | ps | larger |
| spur_dbc | dBc | larger |
| first_error_ps | ps | |
| bench_cpu_s | s | |

The CI data of the tt loop run of commit 2f3e3f4, measured again by the new code, gave the same figures as that run to the last printed digit (32 locked cycles, 5.04514 ps, -34.967 dBc). Power read 0.226942 mW against 0.226933 mW, because it is now taken over the last 32 whole reference cycles instead of up to the end of the run. The tests in `tests/test_phases.py` cover a spur that fails on I after the I lock count has been printed, with the Q figures still printed.
