# pd: time step too small at ff

## 1 What failed

Two bisection runs at ff stopped with "timestep too small" at the reference edge (node ref_in), about 70 ps after the first reference edge began.

## 2 Cause

The comparator resolves within picoseconds of the reference edge while the reference buffer switches, and the trapezoidal rule could not meet the error bound at that point with the default tolerances.

## 3 Fix

The detector bench runs with `.option method=gear`. Both runs then complete, and spice.run still fails any run that does not reach its stop time. A deck that instantiates pd under the trapezoidal rule may meet the same stop, and reltol=1e-4 also cleared one of the two cases.
