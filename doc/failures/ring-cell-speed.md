# Ring far above its band with small tails

The first cell with 20 nm tails and minimum inverters ran at 4.3 GHz at code 0 with vbn at 0.35 V, where the units are in subthreshold and each unit's 12 mV offset moves its current by about a third. Doubling every device of the cell barely slowed it, because the stronger pull-ups offset the larger capacitance. The units are now 160 nm long, so they carry about 1.8 uA with vbn near 0.45 V, and MOS load capacitors (an nmos and a pmos on each output) set the node charge so that the frequency follows the tail current.
