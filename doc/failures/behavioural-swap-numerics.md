# Swaps of pd, prescaler, div16 and sel_gen: runs that stopped

## 1 Failure

Four single-block swaps stopped before they produced an edge error at tt. With the transistor pd or prescaler, the operating point failed (gmin stepping, source stepping and the transient operating point all gave up, with NaN on every prescaler node and on the supply current). With the transistor div16 or sel_gen, the transient stopped under the trapezoidal rule at the first injection or at the first pump packet (at 15.0, 17.0 and 19.0 ns) with a time step of 1.25e-24 s, and the node named was a follower branch of the stand-in bias.

## 2 Cause

The stand-ins drive nodes from ideal B-sources and followers, which leave Newton no damping, and the transistor latches (StrongARM, SR latch and TSPC stages) offer it several solutions at full supply. The trapezoidal rule also has no damping for the stiff behavioural nodes (time constants of 1 to 5 ps) at the instant that a transistor block switches hard. Raising gmin to 1e-10 and itl1 to 500 cleared one of the two pd runs but not the other.

## 3 Fix

benches/loop_standin.py retries a run whose operating point fails with uic, starting from the .ic values of the ring and of both filter nodes, and retries a run that stops under trap with gear. Every retry is printed with the run. The pd, prescaler and div16 swaps then ran to the end (27, 21 and 24 locked cycles), although the pd figure is not a real lock (see the pd note). In the last round, with the revised stand-ins and the revised transistor pd, only the div16 swap needed a retry (gear), and the sel_gen swap of the round before needed one as well. The all-stand-in loop never needs a retry.
