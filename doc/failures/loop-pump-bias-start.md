# Loop: pump packets grew from cycle to cycle

The first closed transistor loop at tt started every node from zero under a ramped supply. The fine voltage stepped by 0.1 mV in the first injected cycle and by 4 mV twelve cycles later, so the error overshot from +18 ps to -7 ps, the ring lost 8 periods in one cycle and the window missed from then on.

The pump's local bias nodes nb and pb carry 300 fF each and are fed by a root current of about 1.7 uA, so they charge in about 60 ns. Until pb settles, the ramp of the pump's one-shot has no current, so the trip never comes and every packet lasts the whole low half of the reference (2 ns). The down legs meanwhile grow with nb. The pump bench did not show it because it starts from an operating point.

The loop bench now runs bias and pump alone for 150 ns first and starts the whole core from the node voltages that they settle to. Their settling time is a start-up matter for the logic's sequence, which waits microseconds before the pump is used.
