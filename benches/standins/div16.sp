* ----------------------------------------------------------------------------
* div16.sp : behavioural stand-in of the divide-by-16
* ----------------------------------------------------------------------------
* Ripple of XSPICE toggle flops, each clocked by the rising edge of the one
* before, so like the TSPC divider it resets to 0000 and counts down from 15.
* Every delay is set, because XSPICE defaults to 1 ns.  ckb is accepted and
* left unused.

.subckt div16 ck ckb rstb q0 q1 q2 q3 vdd vss
.model adc16  adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model dac16  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model tff16  d_tff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model inv16  d_inverter(rise_delay=1p fall_delay=1p)
.model one16  d_pullup

Ain   [ck rstb] [dck drstb] adc16
Arst  drstb drst inv16
Aone  one one16

* ripple counter
Af0   one dck  NULL drst d0 d0b tff16
Af1   one d0   NULL drst d1 d1b tff16
Af2   one d1   NULL drst d2 d2b tff16
Af3   one d2   NULL drst d3 d3b tff16

Aout  [d0 d1 d2 d3] [q0 q1 q2 q3] dac16
Cck   ck  vss 0.5f
Cckb  ckb vss 0.5f

.ends div16
