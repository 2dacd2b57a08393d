# Ring: top band below 4.4 GHz at ss

At ss (0.665 V, 125 C) the ring reached 4.33 GHz at code 31 and 0.50 V of fine input, against the 4.4 GHz that the range row asks at every corner (CI run of commit 406d519). A crossing run at ss and -40 C reached 4.417 GHz. The select generator's taps (10 slvt fins of gate on every ring node) and the load dummy of the injecting mux had taken the top from 4.59 GHz, and the load capacitors had gone from 11 to 10 fins (design-failure note on the stage-1 taps).

## Cause

The tuning table of the ss run fits a period of the form T0 + K/I, with I the tail current in units. At ss T0 is about 82 ps of the 231 ps period at the top and K/I the rest, so the top band still gains from current, but less than the low bands do (55 MHz a code at code 31 against 95 MHz at code 0). Both parts scale with the node capacitance, so the load capacitors move every band by about the same share. The bottom band at ff (2.22 GHz at code 0 and low fine input) had 26% of margin to the 2.8 GHz row, so the whole range could move up.

## Attempts

The attempts were local runs of the ring deck of `cirmo.benchdeck` at a fixed code and fine input, with a corner from `cirmo.loopdeck.local_corner` (ss -40 C with the temperature changed), on commit b7c6680 with the steered select taps of commit 02f4e42 and the load capacitors named.

| Load capacitors | ss, code 31, 0.50 V | ss, code 31, 0.35 V | ss -40 C, code 31, 0.50 V | ff, code 0, 0.20 V | ff, code 0, 0.35 V |
|---|---|---|---|---|---|
| 10 fins | 4.342 GHz | 4.238 GHz | | 2.224 GHz | 2.583 GHz |
| 8 fins | 4.503 GHz | 4.396 GHz | 4.582 GHz | 2.338 GHz | 2.714 GHz |
| 7 fins | 4.589 GHz | 4.480 GHz | 4.660 GHz | 2.400 GHz | 2.784 GHz |

The steered taps moved the top at ss by 0.01 GHz against the taps of before (4.331 GHz on commit b7c6680). A fin of load capacitor on each side moves the top at ss by about 85 MHz and the bottom at ff by about 60 MHz. Seven fins were kept. They leave 4.3% at ss and 5.9% at ss -40 C at the top, and they keep code 0 at mid fine at ff below 2.8 GHz and code 31 at mid fine at ss above 4.4 GHz, as the range budget at mid fine asks (finding R8), though only by 0.6% at ff.

## Figures of the ring bench

The ring bench on commit 02f4e42 (`signoff sim signoff/cirmo.toml ring` at each corner, and a local run at ss -40 C):

| Corner | Lowest, code 0 | Highest, code 31 | Least overlap | Largest step | Fine span | I/Q systematic | Ring power at 4.0 GHz |
|---|---|---|---|---|---|---|---|
| tt | 2.098 GHz | 5.531 GHz | 76.4% | 4.82% | 4.18 steps | 0.55 ps | 0.072 mW |
| ss | 1.922 GHz | 4.589 GHz | 75.3% | 4.32% | 3.98 steps | 0.51 ps | 0.064 mW |
| ff | 2.400 GHz | 6.589 GHz | 75.6% | 5.14% | 4.03 steps | 0.72 ps | 0.082 mW |
| ss -40 C | 1.605 GHz | 4.660 GHz | 78.4% | 5.15% | 4.55 steps | | |

The band step near 2.8 GHz at ff is 5.1 to 5.2% of the frequency, against about 4.5% before and the 3% of the budget, which no 5-bit bank meets here. At ff 2.8 GHz needs 13 to 15 units of tail current and at ss 4.4 GHz needs more than 45, so the 31 codes must span about 31 units, which makes one unit near 7% of the current at 2.8 GHz at ff. Smaller load capacitors lower the current at 2.8 GHz, so they raise that share a little.

## Open

The injection mux will change, and with it the ring's speed and its load. The load capacitors are the knob for the range, at the sensitivities above, and the range, the mid-fine budget and the I/Q figure must be run again at ss, ss -40 C and ff after the change.
