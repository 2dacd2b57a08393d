# Loop: time step too small at ff

## 1 Failure

At ff (0.735 V, -40 C, FF models, R and C -20%) the whole-core transient stopped with "timestep too small", and the gear retry of `cirmo.spice.run` stopped within 4 ps of the same point. The stop came 1.51 ns into the free-running run from which the loop bench places its reference, so the closed-loop run was never reached. The closed-loop deck, started on its own, stopped in the same way. ngspice named ref_in, or a node of the reference buffer, as the node in trouble, but the stop did not fall on a reference edge (the first rising edge ended 0.49 ns earlier). A run with `ngdebug` set showed every node of the solution as NaN at the stop. ngspice names the first node of its matrix that fails the convergence test, so under a NaN solution the name does not locate the fault.

## 2 Runs

Every run below is a deck of `cirmo.loopdeck.bench_body` run by `cirmo.spice.run` on a corner from `cirmo.loopdeck.local_corner`. Runs 1 to 8 and 11 are on commit 23d322a, and runs 9 and 10 on commit e95cfd5, whose detector differs. The deck change of section 4 is in commit d9f7e37. The deck is the loop bench's at ff as of commit 23d322a: band code 10 and trim code 10 from the bench's own band and trim searches on that commit, the fine input 17 ps of edge error a cycle above its lock value of 0.3206 V, 2 ps largest step, trapezoidal rule and uic. The free-running deck (injection and pump off, divider held) runs 16 ns and the loop deck 6 reference cycles (24 ns), with injection and pump on and align released after one reference cycle. CPU time is that of one single-threaded ngspice process, with both attempts counted where the gear retry ran.

The runs are listed in the table below.

| Run | Deck and change | Trapezoidal rule | Gear retry | CPU |
|---|---|---|---|---|
| 1 | free-running, as the bench | stopped at 1.515 ns | stopped at 1.511 ns | 46 s |
| 2 | loop, reference at 1.0 ns | stopped at 1.515 ns | stopped at 1.511 ns | 33 s |
| 3 | loop, reference at 1091.5 ps from a free-running run at 1 ps | stopped at 3.513 ns | stopped at 11.489 ns, singular matrix at a ring load capacitor | 133 s |
| 4 | free-running, largest step 1 ps | reached the end | not needed | 311 s |
| 5 | loop as run 3, largest step 1 ps | reached the end | not needed | 380 s |
| 6 | free-running, the 8 ring load MOS capacitors as ideal capacitors | stopped at 5.547 ns | stopped at 5.545 ns | 94 s |
| 7 | free-running, all 15 MOS capacitors with drain tied to source as ideal capacitors | stopped at 3.535 ns | stopped at 13.577 ns | 139 s |
| 8 | free-running, then loop, 2 fF on pre_clk | reached both ends | not needed | 125 s, 198 s |
| 9 | loop, 2 fF on pre_clk | stopped at 17.501 ns | reached the end | 539 s |
| 10 | loop, 2 fF on pre_clk and on miss | reached the end | not needed | 283 s |
| 11 | loop of 61 reference cycles, the bench's length, 2 fF on pre_clk | reached the end | not needed | 2325 s |

The ideal capacitors of runs 6 and 7 took about the mean capacitance of each device over the swing at ff (1.48 fF for a ring load, 0.2 fF for a trim device and 0.11 fF for a detector dummy). They moved the stop but did not remove it, so the MOS capacitors are not what stops this deck.

## 3 Cause

Every stop that was examined came on an edge of a core output that the deck left unloaded. Within 4 ps of the stops of runs 2, 3 and 7, pre_clk rose to 0.797 to 0.804 V, 62 to 69 mV above the supply. Runs 1 and 7 were repeated up to just before their stops with every node saved, and in both the last prescaler stage and its output driver were the fastest nodes of the core. pre_clk is driven by the prescaler's 4-fin output inverter, which is sized for the route to the monitor counter, but the loop deck loaded only I, IB, Q and QB, and the core carries no wire load on its ports, so pre_clk held nothing but the drains of that inverter. Its input edge coupled through the gate-drain capacitance and lifted pre_clk above the supply, and the node then fell by most of the supply within one 2 ps step. The stop followed on the next step. The prescaler alone behind an output buffer at ff, with pre_clk unloaded, ran 40 ns at the same step without a stop, so the rest of the core takes part in the stop as well.

Run 9 stopped in the same way on the other unloaded output. Run 9 repeated up to 17.4995 ns with every node saved showed miss at 0.771 V, 36 mV above the supply, and then falling at 0.16 V/ps, the fastest node of the core. miss is driven by the 2-fin output inverter of the select generator's flop.

A 1 ps step also cleared both decks (runs 4 and 5), at 1.9 times the CPU time of the loop deck of run 8.

## 4 Fix

The loop deck loads pre_clk and miss with 2 fF each, the load that the divider bench puts on pre_clk. With pre_clk loaded, both ff decks of commit 23d322a ran to the end under the trapezoidal rule without the gear retry (run 8), at 16 ms of CPU a time point, and so did the bench's full length of 61 reference cycles (run 11, 122,767 time points, 18.9 ms a point). With miss loaded as well, the loop deck of commit e95cfd5 ran to the end without the retry (run 10). At tt, with the band and trim codes of the CI sign-off run (15 and 12), the loop deck of commit d9f7e37 gave the same injected-edge errors to 0.001 ps and the same I edges to 1 fs with and without the two loads. pre_clk's edges came 7.4 to 7.6 ps later and the supply power rose from 0.2252 to 0.2257 mW (259 s of CPU with the loads and 225 s without).

Run 11 ran through, but the loop did not lock at ff. miss was set in 30 of the 32 cycles after the gear change, and the ring gave 17 output periods in about every fourth cycle and 8 or 9 every 12 or 13 cycles. This note does not cover that.
