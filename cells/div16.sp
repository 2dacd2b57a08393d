* ----------------------------------------------------------------------------
* div16.sp : TSPC ripple divide-by-16
* ----------------------------------------------------------------------------

* ============================================================================
* TSPC toggle stage
* ============================================================================
* Reset holds the output high and keeps the clock of the next stage low, so
* every node of every stage is driven while the ring runs on.
.subckt div16_stage clk rstb out vdd vss
Np1  x    tog  vdd  vdd pmos_rvt l=20n nfin=2   $ first stage, input is the stage's own output
Np2  a    clk  x    vdd pmos_rvt l=20n nfin=2
Nn1  a    tog  vss  vss nmos_rvt l=20n nfin=2
Np3  b    clk  vdd  vdd pmos_rvt l=20n nfin=2   $ precharge must beat the half period at ss
Nn2  b    a    y    vss nmos_rvt l=20n nfin=2
Nn3  y    clk  vss  vss nmos_rvt l=20n nfin=2
Np4  tog  b    vdd  vdd pmos_rvt l=20n nfin=2
Nn4  tog  clk  z    vss nmos_rvt l=20n nfin=3   $ three-high stack, one fin more
Nn5  z    b    w    vss nmos_rvt l=20n nfin=3
Nnr  w    rstb vss  vss nmos_rvt l=20n nfin=3   $ reset opens the pull-down
Npr  tog  rstb vdd  vdd pmos_rvt l=20n nfin=1   $ reset pull-up, no fight once the pull-down is open

* buffered output, clock of the next stage
Nop  out  tog  vdd  vdd pmos_rvt l=20n nfin=2   $ drives the next stage and the decode
Non  out  tog  vss  vss nmos_rvt l=20n nfin=2

Cw1  x    vss {cwire}
Cw2  a    vss {cwire}
Cw3  b    vss {cwire}
Cw4  y    vss {cwire}
Cw5  tog  vss {cwire}
Cw6  z    vss {cwire}
Cw7  w    vss {cwire}
.ends div16_stage

* ============================================================================
* Divider
* ============================================================================
.subckt div16 ck ckb rstb q0 q1 q2 q3 vdd vss
X0   ck  rstb q0 vdd vss div16_stage
X1   q0  rstb q1 vdd vss div16_stage
X2   q1  rstb q2 vdd vss div16_stage
X3   q2  rstb q3 vdd vss div16_stage

* dummy clock load on ckb, so q and qb of the ring see equal loads
* An inverter stands in for bare gate capacitors, because a device with its
* drain tied to its source leaves the OSDI model singular at -40 C.
Ndp1 ckd ckb vdd vdd pmos_rvt l=20n nfin=4      $ matches the pmos on ck (Np2, Np3)
Ndn1 ckd ckb vss vss nmos_rvt l=20n nfin=5      $ matches the nmos on ck (Nn3, Nn4)

Cw1  ckd vss {cwire}
.ends div16
