# Behavioural stand-ins and single-block swaps

## 1 Design

Each of the eleven CIRMO blocks has a behavioural stand-in in benches/standins/, with exactly the ports of the transistor block (sel_gen carries the added rstb output). The stand-ins use B-sources, XSPICE digital models with every delay set, and ideal R and C. The ring stage reads its tail current from real unit devices (nmos_rvt l=160n nfin=1) on vbn and vfn, and the bias feeds real diode devices with currents fitted to the transistor bias, so the stand-ins meet the transistor blocks at their own levels. The stand-in ring runs at 4.0 GHz at code 16 and vfine = 0.339 V at tt, with a fine gain of 1.26 GHz/V. The stand-in pump is sized from that gain for an edge-error step of 0.8 ps per reference cycle in the acquisition gear and 0.1 ps in tracking, with the 1.1 pF of the filter.

The levels that the stand-ins present are listed below, at tt.

| Block | Level or delay | Value |
|---|---|---|
| bias | unit diode current, fine diode current | 1.84 uA, 1.00 + 7.69 x - 2.20 x^2 uA (x = vfine - 0.20 V) |
| bias | pump diode current | 3.8 uA |
| delay_cell | input load, ramp capacitance, trip voltage | 2.0 fF, 6.9 fF, 0.35 V |
| inj_mux | series resistance, output load | 2.5 kOhm, 0.5 fF |
| sel_gen | select path after ckp | 45 ps |
| cp | packet width, tracking current, acquisition gear | 100 ps, 0.87 uA, 8x |
| lpf | R, C1, C2 | 500 Ohm, 1 pF, 0.1 pF |

## 2 Results

Every run below is `python3 -m benches.loop_standin --transistor BLOCK` at tt from the project's root, 40 reference cycles, boost held high. The swaps ran with a start error of +16 ps and a stand-in pump of 0.73 uA, which gives 0.67 ps per cycle. The pump was then raised to 0.87 uA (0.80 ps per cycle, 0.10 ps in tracking) and the start error to +18 ps (15.3 ps on the first clean injection), and only the all-stand-in run was repeated, which is the first row. A run counts as locked with at least 16 cycles of |e| <= 10 ps, 16 periods and no miss at the end, and fewer than 16 equal decisions in a row at the end. The results of the last round are listed in the table below.

| Transistor blocks | Code | vfine at 4.0 GHz (V) | Locked cycles | Equal decisions at end | Mean e, last 16 (ps) | Result |
|---|---|---|---|---|---|---|
| none | 16 | 0.339 | 26 | 2 | 0.58 | locked |
| lpf | 16 | 0.339 | 27 | 1 | 0.86 | locked |
| ref_buf | 16 | 0.339 | 27 | 2 | 0.31 | locked |
| out_buf | 16 | 0.317 | 26 | 2 | 1.02 | locked |
| bias | 16 | 0.295 | 22 | 2 | 1.35 | locked |
| inj_mux | 16 | 0.450 | 31 | 2 | -1.06 | locked |
| cp | 16 | 0.339 | 27 | 1 | 0.82 | locked |
| div16 | 16 | 0.339 | 30 | 1 | 1.01 | locked, gear |
| prescaler | 16 | 0.339 | 27 | 1 | 0.86 | locked |
| sel_gen | 16 | 0.335 | 24 | 2 | 1.41 | locked, gear, earlier stand-in bias |
| pd | 16 | 0.342 | 27 | 38 | -2.72 | not locked, early on every cycle |
| pd, started 30 ps slow | 16 | 0.344 | 0 | 1 | -16.8 | not locked, balanced at -17 ps |
| inj_mux, pd | 16 | 0.464 | 32 | 38 | -2.47 | not locked, early on every cycle |
| delay_cell | 7 | 0.377 | 0 | 1 | 22.9 | not locked, static error 23 ps |

With the transistor cp the step in the acquisition gear grew from 0.2 to 4.6 ps per cycle over the first nine injected cycles, against 0.67 ps for the stand-in pump of that round, and the error overshot to -3.6 ps before it settled. The sel_gen run comes from the round before the last bias refit. Its miss flag read 1 on cycles 5 to 11, while the error fell smoothly from +16.7 to +12.3 ps and the reference was being injected, and it read 0 during alignment, where the stand-in reads 1.

## 3 Swaps that broke the loop

The notes below hold the cause and the fix of each swap that broke the loop.

| Swap | Note |
|---|---|
| inj_mux | behavioural-swap-inj-mux.md |
| div16 | behavioural-swap-div16-count.md |
| bias | behavioural-swap-bias.md |
| delay_cell | behavioural-swap-delay-cell.md |
| pd | behavioural-swap-pd.md |
| pd, prescaler, div16, sel_gen (runs that stopped) | behavioural-swap-numerics.md |

The stand-ins themselves needed three fixes before the first loop locked, which are kept in behavioural-ramp-memory.md, behavioural-pd-hold.md and behavioural-numerics.md.
