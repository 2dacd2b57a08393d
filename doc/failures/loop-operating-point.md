# Loop: no operating point for the whole core

The first open-loop run of the whole core at tt stopped in the operating point ("timestep too small", trouble at ref_in), after source stepping failed. The dynamic nodes of the TSPC dividers and the nodes between off devices get too little conductance from the OSDI models for a DC solution, as the divider and pump benches found at ff.

The core runs start with `uic` instead. The supply is at its full value from time zero, the filter and the bias are set to known voltages, and every other node starts at 0 V. The ring starts by itself from that state, as the ring bench shows from power-up.
