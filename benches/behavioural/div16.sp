* ----------------------------------------------------------------------------
* div16.sp : behavioural divide-by-16 for the settling run
* ----------------------------------------------------------------------------
* Ripple of XSPICE toggle flops, each clocked by the rising edge of the one
* before, so like the TSPC divider it resets to 0000 and counts down from 15.
* The loop bench fits each stage's rise and fall delay and the output ramps
* to a transistor run at its corner and writes them over the values below.
* Every delay is set, because XSPICE defaults to 1 ns.

.subckt div16 ck ckb rstb q0 q1 q2 q3 vdd vss
.param rise0 = 20p
.param fall0 = 20p
.param rise1 = 20p
.param fall1 = 20p
.param rise2 = 20p
.param fall2 = 20p
.param rise3 = 20p
.param fall3 = 20p
.param ramp  = 20p
.param cin   = 0.3f
.param cinb  = 0.5f
.param sense = 1p

.model div_in   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={sense} fall_delay={sense})
.model div_out  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={ramp} t_fall={ramp})
.model div_inv  d_inverter(rise_delay=1f fall_delay=1f)
.model div_one  d_pullup
.model div_ff0  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise0} fall_delay={fall0})
.model div_ff1  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise1} fall_delay={fall1})
.model div_ff2  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise2} fall_delay={fall2})
.model div_ff3  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise3} fall_delay={fall3})

Ain   [ck rstb] [dck drstb] div_in
Arst  drstb drst div_inv
Aone  one div_one

* ripple counter
Af0   one dck NULL drst d0 d0b div_ff0
Af1   one d0  NULL drst d1 d1b div_ff1
Af2   one d1  NULL drst d2 d2b div_ff2
Af3   one d2  NULL drst d3 d3b div_ff3
Aout  [d0 d1 d2 d3] [q0 q1 q2 q3] div_out

* input loads of the TSPC stage and its ckb dummy
Cck   ck  vss {cin}
Cckb  ckb vss {cinb}

.ends div16
