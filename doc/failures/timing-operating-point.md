# TSPC stages: no operating point at ff, -40 C

With div16, the prescaler or sel_gen in a deck, the DC operating point at ff and -40 C failed (gmin and source stepping both fail). A single TSPC stage with its clock low and reset asserted shows it alone. The nodes between two off devices of a stack (y, z and w of the stage, and the stack nodes of the flop gates) have no conductance at all at -40 C, because the OSDI models add no gmin, so the matrix has floating islands. The failure is gone with `rshunt` of 10 GOhm or less, which would discharge the dynamic nodes by about 0.2 V/ns and is not used.

The divider and sel_gen testbenches start the transient with `uic` and hold every block in reset while it settles, and the settling edges are left out of the measurements. A deck that includes these blocks and asks for an operating point at ff will fail in the same way.

Started this way, a run at 2.0 GHz stopped with a time step too small at the clock input of the bench buffer, because the largest step of period/60 (8 ps) let the first edges overshoot the models. The largest step is now 2 ps or period/60, whichever is smaller.
