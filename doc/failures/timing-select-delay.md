# sel_gen: select delay out of its window

The first cut placed a NAND, an inverter pair, the complementary split and the select drivers behind out_buf, all in rvt. The select delay L from the ring node to sel was 75 ps at tt and 91 to 95 ps at ss (4.4 GHz), above the 85 ps limit, and it left a sel edge 0.06 T from the next feedback edge.

out_buf alone takes 22 ps at ff and 44 ps at ss with its 10 fF load, and rvt gate delay changes by a factor of about 2.0 between ss hot and ff cold, while the 45 to 85 ps window allows only 1.89. The inverter pair was removed and the select path moved to slvt (factor about 1.76), with a small resistor into the split to fill the delay.

With the select path in slvt, a 2.5 kOhm resistor and the window NAND pull-down at 4 fins, L is 44.3 ps at ff, 57.3 to 58.3 ps at tt and 76.9 to 79.7 ps at ss. The ff figure is still 0.7 ps short of 45 ps (sel margin 0.124 T at 2.8 GHz), so this failure is open. A larger resistor moves both ends up, and a faster out_buf or a lighter tap of the ring phase for ckp and ckn would give the select path real room.
