# sel_gen: miss flag on the wrong window

The miss flops were first clocked from win and winb, the complementary pair ahead of the select drivers. That window leads sel by the driver delay (10 to 17 ps), so a reference edge 0.05 T outside the real window was judged inside it at 4.4 GHz and no miss was flagged. The two flops were moved to sel and selb.

Clocked straight from sel, the flag then failed on the early side. With the reference 0.3 T ahead of the window centre, tt at 4.4 GHz and ss at 2.8 and 4.4 GHz read no miss. refc trails refp by 5 to 7 ps and the opening flop needs its setup time, so a reference edge less than about 10 ps ahead of sel was taken as low.

Each strobe is now delayed by two rvt inverters and a 2 kOhm resistor behind its select line, the same on both lines. The delay covers the lag of refc and the setup time, so the opening flop reads a reference edge ahead of the window as high. The flag is still taken from sel and selb, so it follows the window that the mux sees. A miss is now read on both sides with the reference 0.3 T off the centre at every corner, and no miss with the reference on the edge.
