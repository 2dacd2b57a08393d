* ----------------------------------------------------------------------------
* prescaler.sp : behavioural stand-in of the divide-by-8
* ----------------------------------------------------------------------------

.subckt prescaler ck rstb pre_clk vdd vss
.model adc8   adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model dac8   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model tff8   d_tff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model inv8   d_inverter(rise_delay=1p fall_delay=1p)
.model one8   d_pullup

Ain   [ck rstb] [dck drstb] adc8
Arst  drstb drst inv8
Aone  one one8

* ripple counter
Af0   one dck  NULL drst d0 d0b tff8
Af1   one d0b  NULL drst d1 d1b tff8
Af2   one d1b  NULL drst d2 d2b tff8

Aout  [d2] [pre_clk] dac8
Cck   ck  vss 0.5f

.ends prescaler
