# Loop: the lock at ss came from the bench's fixed gear change

## 1 Failure

Until the logic ran in the deck, the loop bench changed the pump's gear at the fixed reference edge 17. In the CI run of commit 0800bf0 the ss corner then held 16 locked cycles on both phases with 1.84 and 3.09 ps of static error, and the row static_phase_error was met there. With the lock detector's logic in the deck, the local `signoff sim` run of the loop bench at ss on commit 89cd1ec never changed gear. Every decision from reference edge 2 to 65 was early, while the injected-edge error fell steadily from +7.6 ps through zero to -21.1 ps, about 0.43 ps a cycle. The logic needs at least 8 decisions of each kind among the last 32, so it stayed in the acquisition gear until the run's cap of 64 edges, and the bench printed no lock, static error or spur at ss.

## 2 Cause

The detector does not turn where the injected edge meets the ring's own edge at ss. The 250 MHz open-loop sweep at ss gives no null (its window is a runt), and at tt and ff the null lies 18 to 20 ps ahead of the ring's own edge (design review R18 and R19). The fixed gear change happened to fall at edge 17, when the drift had carried the error to about -1.7 ps, and the tracking gear's eighth of the step moved it only about 0.9 ps over the 16 cycles that followed. The earlier figures at ss therefore showed where the bench stopped the acquisition, not where the loop holds.

## 3 Fix

None in the circuit yet, since the null is the injection's open problem. The rows lock and static_phase_error at ss stand in the pending list with these figures, and the earlier ss figures are kept in the datasheet only as figures of the fixed gear change.
