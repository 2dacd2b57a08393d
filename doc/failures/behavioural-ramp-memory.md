# Behavioural delay_cell: ramp memory spoilt the injection

## 1 Failure

The first closed loop on stand-ins did not lock at tt. The injected-edge error jumped by up to 17 ps from one reference cycle to the next while vfine moved smoothly, and windows were missed every few cycles. The first ring edge after an injection moved by 13 ps for a 13 ps change of the replaced edge, so the reference did not set the ring's phase.

## 2 Cause

The first stand-in stage was a single ramp between two clamps, charged by the tail current. At 4.0 GHz a half period was shorter than the full ramp, so the ramp turned before it reached its clamp and every delay depended on where the previous edge had left it. An injected edge then inherited part of the ring's own phase.

## 3 Fix

The stage now has one ramp per edge direction. Each ramp charges from 0 V at the tail current once the input crosses and is cleared within a few ps on the opposite input level, and a held latch flips when a ramp crosses its trip voltage. Every edge starts from the same state, and the delay is the trip voltage times the ramp capacitance over the tail current. The all-stand-in loop then locked with a smooth error of about 0.8 ps per reference cycle in the acquisition gear.
