# pd: no operating point

## 1 What failed

The first detector bench stopped before the transient began. Gmin stepping and source stepping both failed, and ngspice reported a singular matrix at the dummy gate devices behind the parking switches.

## 2 Cause

In run mode the parking switches are open, so the dummy mux and the dummy gates floated with no DC path. The cross-coupled latch of the bench's ring driver and the SR latch also leave Newton several solutions to choose from at full supply.

## 3 Fix

The dummy inputs are held at vss in run mode through a copy of the calibration switch, which also gives the dummy node the off switch that the data node carries. The bench ramps its supply from zero over 200 ps, so the operating point is found with every node at zero.
