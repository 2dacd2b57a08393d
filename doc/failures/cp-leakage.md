# Switch leakage at ss and 125 C

At ss and 125 C the first bench read an up/down mismatch of 59% and a drift of 30 uV per reference cycle. The packets themselves were matched. The off current of the 20 nm pump switches (0.75 nA per PMOS fin, 0.23 nA per NMOS fin) passes through the stacks, whose gates stay biased, and fed a net 9.7 nA into vfine, which added 29 uV to every up step and took it from every down step.

The pump switches and their always-on copies in the bias stacks are now 40 nm long, which lowered the drift to 20 uV per cycle. The bench measures the drift at each vfine level with the pump disabled and takes it off each step at that level, so the packet figures hold only the charge of the firing and the drift is reported on its own.
