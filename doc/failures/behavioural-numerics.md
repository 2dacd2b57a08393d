# Behavioural stand-ins: operating point and XSPICE delays

## 1 Failure

The first stand-in deck spent more than ten minutes in the operating point and reported singular nodes in the delay_cell ramps and the pd slave. ngspice also warned that XSPICE delays of 0.1 ps were below their 1 ps limit.

## 2 Cause

The ramp, master and slave nodes are driven by gated B-source currents only, so with a gate closed they have no DC path. XSPICE digital models accept no delay below 1 ps.

## 3 Fix

Every such node carries a 1 GOhm leak, and every XSPICE rise, fall and clock delay in div16, prescaler and sel_gen is set to at least 1 ps. The loop deck then solves its operating point at once and runs 160 ns in about 35 s.
