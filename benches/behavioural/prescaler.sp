* ----------------------------------------------------------------------------
* prescaler.sp : behavioural divide-by-8 for the settling run
* ----------------------------------------------------------------------------
* Three toggle flops as in the behavioural divide-by-16, with the output
* driver's delay in the last stage. The loop bench fits the delays, the ramp
* and the input load to a transistor run at its corner.

.subckt prescaler ck rstb pre_clk vdd vss
.param rise0 = 20p
.param fall0 = 20p
.param rise1 = 20p
.param fall1 = 20p
.param rise2 = 20p
.param fall2 = 20p
.param ramp  = 20p
.param cin   = 0.5f
.param sense = 1p

.model pre_in   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={sense} fall_delay={sense})
.model pre_out  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={ramp} t_fall={ramp})
.model pre_inv  d_inverter(rise_delay=1f fall_delay=1f)
.model pre_one  d_pullup
.model pre_ff0  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise0} fall_delay={fall0})
.model pre_ff1  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise1} fall_delay={fall1})
.model pre_ff2  d_tff(clk_delay=1f reset_delay=1f ic=0 rise_delay={rise2} fall_delay={fall2})

Ain   [ck rstb] [dck drstb] pre_in
Arst  drstb drst pre_inv
Aone  one pre_one

* ripple counter
Af0   one dck NULL drst d0 d0b pre_ff0
Af1   one d0  NULL drst d1 d1b pre_ff1
Af2   one d1  NULL drst d2 d2b pre_ff2
Aout  [d2] [pre_clk] pre_out

Cck   ck  vss {cin}

.ends prescaler
