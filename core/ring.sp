* ----------------------------------------------------------------------------
* ring.sp : two-stage injection ring with its dummy loads
* ----------------------------------------------------------------------------
.include ../cells/inj_mux.sp
.include ../cells/delay_cell.sp

* p1/n1 is stage 1 (I side), p2/n2 is stage 2 (Q side, the feedback phase)
.subckt ring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 vdd vss

* stage 1, fed crossed from stage 2
Xmux1  n2 p2 refp refn sel selb m1p m1n vdd vss inj_mux
Xcell1 m1p m1n p1 n1 cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss delay_cell

* stage 2 behind a dummy mux that never selects
Xmux2  p1 n1 refp refn vss vdd m2p m2n vdd vss inj_mux
Xcell2 m2p m2n p2 n2 cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss delay_cell

* dummy of the detector's feedback replica, so stage 1 sees the load of stage 2
Xdpd   p1 n1 refp refn vss vdd d1p d1n vdd vss inj_mux

* load dummy of the injecting mux, with sel and selb swapped
* It takes the feedback nodes while the window is open and the reference while
* it is closed, into a copy of stage 1, so neither carries a load that moves
* with sel.
Xmuxd  n2 p2 refp refn selb sel mdp mdn vdd vss inj_mux
Xcelld mdp mdn odp odn cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss delay_cell

Cw1 m1p vss {cwire}
Cw2 m1n vss {cwire}
Cw3 m2p vss {cwire}
Cw4 m2n vss {cwire}
Cw5 d1p vss {cwire}
Cw6 d1n vss {cwire}
Cw7 mdp vss {cwire}
Cw8 mdn vss {cwire}
Cw9 odp vss {cwire}
Cw10 odn vss {cwire}
.ends ring
