# Sweep: the runt window at ss and 250 MHz came from the point at -T/8

## 1 Failure

At ss the sweep's 250 MHz run failed on a runt window in the CI run of commit 92c4d83, so null_error, the window's shift at 250 MHz, the trim shift and the model's agreement had no figure there. The question was whether the select generator fails in the core at ss (a circuit failure) or a far point of the grid disturbs the run.

## 2 Runs

A local run of the loop bench's sweep at ss on commit 74735e0 (one run folder, the bench's own decks), read window by window from the injection train's saved nodes. The 250 MHz train injected -T/8 first, then -15 to +15 ps, then +T/8, each pulse placed from the ring as the pulse before it left it.

## 3 Cause

The first point, -T/8 (-31.25 ps), failed as an injection: its cycle held 17 output periods. Why the ring gains a period at that point at ss was not traced further. Every later pulse of the train is placed from the ring that the injection before it re-timed, so the pulses after it reached the mux in the wrong place against the ring, and the runt windows at the train's windows 5 and 11 were consequences of that misplacement, not a failure of the select generator, whose own bench met its margins and miss flags at ss at 2.8 and 4.4 GHz in the same CI run. It is a far point of the grid, not a circuit failure.

## 4 Fix

The points at -T/8 and +T/8 come last in the train (`cirmo/injection.py`, `sweep_offsets`), so a failed injection there misplaces no other point, and a runt window voids only its own point (R24), with the bench printing which window it was and where its edges fell. The far points are still judged, and their failure, where it happens, is printed as a point without an injection.

## 5 Run after the fix

In the loop bench's sweep at ss on commit ea90863 (local `make loop CORNER=ss`), with the far points last, the 250 MHz run had no runt window: every point from -15 to +15 ps was an injection, the window of the point at -T/8 held two feedback edges, and the reference of the point at +T/8 fell in no window, so both far points are no injections and void nothing else.
