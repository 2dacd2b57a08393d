# No operating point below 0 C

The cp bench failed at ff and -40 C before its first time point, with every gmin and source step failing and NaN on the local bias nodes. The same deck converged at 25 C on the ff models and failed at -40 C on the tt models, so the cause is temperature and not the corner. Below 0 C several inner nodes of the gates (the series nodes of the NAND, NOR and AOI stacks) and of the idle pump legs connect only through devices that are off, and their leakage no longer defines them. The preset divider, which first reached vfine through a transmission gate and left its middle node floating when released, was changed to meet vfine directly, but that alone did not help.

The bench now sets `rshunt` to 10 GOhm on every node at corners below 0 C, the largest value with which the operating point converges (100 GOhm fails). The shunts on the inner nodes of the stacks and of the preset divider draw about 1 nA from vfine at ff and -40 C, measured at the operating point, so the drift printed at a cold corner (about 5 uV per reference cycle) is mostly the shunts and is an upper bound. The packet figures have the drift taken off and do not see them. The assembled core will meet the same problem in any deck that starts from an operating point at -40 C.
