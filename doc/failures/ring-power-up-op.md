# Operating point at zero supply

A ring run that starts from an operating point with the supply at 0 V failed at ff and -40 C with "timestep too small" at the first time point. Every transmission-gate node of the muxes is then connected only through devices that are off, and their leakage at -40 C is too small to define the node. A shunt of 1 TOhm on every node did not help. The ring bench now starts the transient with `uic` and sets no initial condition, so every node starts at 0 V and the supplies and ring_en ramp from there, which is the power-up that the bench has to show.
