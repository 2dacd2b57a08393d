# Behavioural pd: decision lost at the falling edge, transient stopped

## 1 Failure

Two faults showed up in the stand-in detector. The decision could change while the pump fired, because the master opened and the slave closed at the same point of the falling reference edge. After that was changed, the transient stopped at the next falling reference edge (107 ns) with a time step of 1.25e-24 s.

## 2 Cause

Both gates were centred on the mid crossing of refp - refn, so around the falling edge master and slave were open together and a toggling fbp reached early. The stop came from the slave node, which settles on exactly 0 V for a whole reference cycle through a 1 ps time constant and decays into denormal numbers.

## 3 Fix

The slave gate is shifted to 0.3 vdd above the mid crossing, so it has closed before the master opens, while the master still samples at the mid crossing of the rising edge. The leak resistors of the master and slave nodes go to vdd instead of vss, so neither node can settle on exactly 0 V. The hold capacitors were later raised from 1 fF to 2 fF to ease the step size, which adds about 1 ps of sampling lag (a lock offset near 0.6 ps in the stand-in loop).
