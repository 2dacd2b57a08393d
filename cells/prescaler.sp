* ----------------------------------------------------------------------------
* prescaler.sp : TSPC ripple divide-by-8 for the monitor
* ----------------------------------------------------------------------------

* ============================================================================
* TSPC toggle stage
* ============================================================================
* Same stage as the divide-by-16: reset holds the output high and the next
* clock low, so no node floats while the ring runs.
.subckt prescaler_stage clk rstb out vdd vss
Np1  x    tog  vdd  vdd pmos_rvt l=20n nfin=2
Np2  a    clk  x    vdd pmos_rvt l=20n nfin=2
Nn1  a    tog  vss  vss nmos_rvt l=20n nfin=2
Np3  b    clk  vdd  vdd pmos_rvt l=20n nfin=2
Nn2  b    a    y    vss nmos_rvt l=20n nfin=2
Nn3  y    clk  vss  vss nmos_rvt l=20n nfin=2
Np4  tog  b    vdd  vdd pmos_rvt l=20n nfin=2
Nn4  tog  clk  z    vss nmos_rvt l=20n nfin=3   $ three-high stack, one fin more
Nn5  z    b    w    vss nmos_rvt l=20n nfin=3
Nnr  w    rstb vss  vss nmos_rvt l=20n nfin=3
Npr  tog  rstb vdd  vdd pmos_rvt l=20n nfin=1   $ reset pull-up

Nop  out  tog  vdd  vdd pmos_rvt l=20n nfin=2
Non  out  tog  vss  vss nmos_rvt l=20n nfin=2

Cw1  x    vss {cwire}
Cw2  a    vss {cwire}
Cw3  b    vss {cwire}
Cw4  y    vss {cwire}
Cw5  tog  vss {cwire}
Cw6  z    vss {cwire}
Cw7  w    vss {cwire}
.ends prescaler_stage

* ============================================================================
* Prescaler
* ============================================================================
.subckt prescaler ck rstb pre_clk vdd vss
X0   ck  rstb d0 vdd vss prescaler_stage
X1   d0  rstb d1 vdd vss prescaler_stage
X2   d1  rstb d2 vdd vss prescaler_stage

* output driver for the logic
Nbp1 d2b d2  vdd vdd pmos_rvt l=20n nfin=2
Nbn1 d2b d2  vss vss nmos_rvt l=20n nfin=2
Nbp2 pre_clk d2b vdd vdd pmos_rvt l=20n nfin=4  $ long route to the monitor counter
Nbn2 pre_clk d2b vss vss nmos_rvt l=20n nfin=4

Cw1  d0  vss {cwire}
Cw2  d1  vss {cwire}
Cw3  d2  vss {cwire}
Cw4  d2b vss {cwire}
.ends prescaler
