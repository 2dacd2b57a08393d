# Loop: settled bias voltages lost at the first time point

With the settled bias voltages given as initial conditions and `uic`, the pump's one-shot still did not trip. The decoupling capacitor of pb sits between pb and vdd. Under `uic`, ngspice takes the supply node as 0 V for the initial charge of every capacitor when no initial condition names it, so the capacitor started with 0.41 V instead of -0.29 V, and pb jumped to 1.11 V as soon as the supply was applied. That turned the pump's PMOS bias off.

The loop deck now holds the supply at its full value from time zero and names it in the initial conditions, so capacitors to vdd start with their real charge. A bench of bias, pump and filter driven from the reference buffer then gave 1.08 mV acquisition packets and a one-shot of about 400 ps, as the pump bench does.
