# Measurement interface against the loop bench

The loop bench unpacks the result of `injected_errors` as errors first and reference index second, and it gives the crossing direction as +1 or -1. The first cut of `cirmo/measure.py` returned the reference index first and accepted only "rising" and "falling", so the bench would have failed on its first call to `crossings` and, past that, read the indices as edge errors.

The named tuple `EdgeErrors` now holds `errors` ahead of `refs`, and `crossings` takes +1 and -1 as well as the two words. Both forms are covered by the tests in `tests/test_measure.py`.
