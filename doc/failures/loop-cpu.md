# Loop: bench CPU time and the runs that it makes

## 1 Design

The loop bench runs, at one corner, the band search of 175, 250 and 275 MHz on the ring deck with shared probes, the bias settling of each band's fine voltage, the detector trim search in the core deck with cal_en high, the open-loop injection sweep, and the closed transistor loop. The sweep and its placement are in the design-failure note on the sweep placement. The closed loop gets its start from a run of the loop deck with the window held closed (inj_en low), which gives the error a cycle and the replaced edge, and its first reference reaches the mux that error after the replaced edge.

The closed run lasts 34 reference edges: the alignment edge, 16 cycles in the acquisition gear, 16 in the tracking gear and the edge that closes the last one. The gear changes at reference edge 17, a fixed cycle, because the logic does not run in the deck. locked_refs, static_error_ps and spur_dbc come from the 16 tracking cycles, and power_mw from the locked cycles among them. Every core run keeps only the nodes that the bench reads (`.save`) and takes a largest step of 1.5 ps (design-failure note on the largest step).

## 2 Cost of each part

The table below gives the CPU of each part of the bench in `signoff sim signoff/cirmo.toml loop --corner tt` on commit ae1213d. Other simulations shared the machine during the run (load about 2.5 to 5 on 8 cores), so every figure is higher than on a machine that runs nothing else.

| Part | Runs | Simulated | CPU |
|---|---|---|---|
| Band search, bias and calibration | 17 ring probes, 3 bias runs, 5 trim steps | | 292 s |
| Windows held closed, 250, 175 and 275 MHz | 3 | 5.5, 7.4 and 5.1 ns | 39, 55 and 39 s |
| Injections at 250 MHz, lead and 11 points | 1 | 49.7 ns | 372 s |
| Trim leads, codes 0 and 31 | 2 | 5.5 ns each | 38 and 37 s |
| Injections at 175 and 275 MHz, lead and 5 points | 2 | 35.9 and 23.3 ns | 259 and 174 s |
| Loop start: bias and window held closed | 1 attempt | 5.5 ns | 57 s |
| Closed loop, 34 reference edges | 1 | 135.1 ns, 90,512 points | 940 s |
| Whole bench (user and system) | | | 2,304 s (2,311 s by `/usr/bin/time`), 38.4 min wall |

A core run cost 7.0 to 7.5 s of CPU a simulated ns at 1.5 ps, 10.4 to 11.2 ms a time point. The same bench at ff, run locally on the same commit while the tt run went on, took 2,367 s.

## 3 What moves figures

- The step of 1.5 ps against the former 2 ps moves the injected-edge errors by 0.1 to 0.2 ps towards the 1 ps run and costs about 1.3 times the points.
- The sweep's lead windows give the window-open edge with the reference on it, as in the loop. The former window runs held the reference low.
- The trim leads place the reference on the replaced edge of the run at the calibrated code, so the figure is the move of the injected edge against the same reference.
- Figures are taken over 16 tracking cycles in place of 32, and the spur reads the edges of exactly those cycles.
- The gear drops a quarter reference period after the first tracking edge, after the last acquisition packet, where it used to drop on a falling reference edge together with a packet.

## 4 Limit

The bench stays under its 2,400 s a corner on a shared machine, and above the 2,000 s aimed at. The closed run alone takes 940 s, because acquisition from a start of 10 to 20 ps a cycle at about 0.74 ps a packet needs about 16 cycles before the 16 tracking ones. A shaped reference adds devices to every core run, and at the cost measured here each 10% more a time point adds about 200 s.
