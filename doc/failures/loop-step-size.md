# Loop: acquisition step twice the budget

With C1 = 1 pF the transistor pump gave 1.08 mV a packet in the acquisition gear at tt, which at the ring's 1.7 GHz/V is about 1.8 ps of edge error a reference cycle against the budgeted 0.8 ps, and 0.23 ps in tracking against 0.10 ps. The filter capacitors were raised to 2.2 pF and 0.22 pF. A closed transistor run at tt then stepped by about 0.9 ps a cycle in acquisition and 0.05 ps in tracking.
