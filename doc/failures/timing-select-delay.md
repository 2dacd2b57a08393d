# sel_gen: select delay out of its window

The first cut placed a NAND, an inverter pair, the complementary split and the select drivers behind out_buf, all in rvt. The select delay L from the ring node to sel was 75 ps at tt and 91 to 95 ps at ss (4.4 GHz), above the 85 ps limit, and it left a sel edge 0.06 T from the next feedback edge.

out_buf alone takes 22 ps at ff and 44 ps at ss with its 10 fF load, and a gate delay changes by a factor of about 1.8 to 2.0 between ss hot and ff cold, while the 45 to 85 ps window allows only 1.89. The inverter pair was removed and the select path moved to slvt, with a 2.5 kOhm resistor into the split. L was then 44.3 ps at ff (sel margin 0.124 T at 2.8 GHz) and up to 79.7 ps at ss, so the window was still missed at ff.

A larger resistor adds almost the same delay at every corner, because it drives gate capacitance and the ideal resistor spread of plus or minus 20 % is smaller than the gate spread. A larger share of the delay in sel_gen is now this resistor (8 kOhm into the split and the driver gates), and the part of L inside sel_gen spreads far less than out_buf. A delay derived from the ring period does not help, because the limits are the same in ps at 2.8 and 4.4 GHz.

The ring node loses the mux load while sel is high, so its rising edge inside the window comes about 7 ps early at ss (4.4 GHz) and the opening edge of sel has less room than the closing edge. The opening edge is therefore made the faster one (window NAND pull-down of 12 fins against a 4-fin pull-up). What remains of the spread is mostly out_buf (about 21 ps from ff to ss), which leaves a sel margin of at least 0.136 T at every corner.

With the larger resistor the weak cross-couple of the split became a hazard. Through the pass gate it holds gated against the resistor, so the split slows at ff and stops switching once the resistor is too large for the pair. With 2-fin slvt pairs the split did not switch at all, and with 1-fin slvt pairs it stopped at ff near 10 kOhm. The pairs are now 1-fin rvt, and the resistor is 8 kOhm. A run of the select path alone with these pairs still switches with 13 kOhm at every corner.
