# sel_gen: miss flag on an earlier window than the mux

The miss flops were first clocked from win and winb, the complementary pair ahead of the select drivers. That window leads sel by the driver delay (10 to 17 ps), so a reference edge 0.05 T outside the real window was judged inside it at 4.4 GHz and no miss was flagged. The two flops now clock from sel and selb, which add one clock inverter of 2 fins to each select line.

This is still open on the early side. With the reference 0.3 T ahead of the window centre, tt at 4.4 GHz and ss at 2.8 and 4.4 GHz read no miss. refc trails refp by 5 to 7 ps and the opening flop needs its setup time, so a reference edge less than about 10 ps ahead of sel is taken as low. The late side and ff read a miss at both frequencies.
