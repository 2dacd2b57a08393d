# Fine input compressed at the top of its span

At ss the fine V-to-I ran its input device into triode above 0.4 V, because 13 uA through the degeneration resistor raised its source almost to the drain of the PMOS diode. At code 31 the ring moved by only 1% between vfine 0.35 and 0.50 V. The input branch now carries a third of the current through a 66 kOhm resistor and a wider diode, and a 1:3 mirror restores the fine current. The fine span is again about five coarse units at every corner.
