* ----------------------------------------------------------------------------
* sel_gen.sp : behavioural stand-in of the injection window
* ----------------------------------------------------------------------------
* The window is ckp gated by a flag caught on ckn in state 2 of the down
* count (0010, reached by a change of q0 alone), so it opens on
* the feedback edge half a period ahead of the replaced edge and lasts T/2.
* The gate delay stands for the select path.  With the 1 ps input bridge, half
* of the 10 ps output ramp and the output buffer ahead of ckp, sel rises 52 ps
* after the opening edge, so 73 ps (0.29 T) ahead of the replaced edge at
* 4.0 GHz.  rstb is the added divider reset output.

.subckt sel_gen q0 q1 q2 q3 ckp ckn refc inj_en align sel selb miss rstb vdd vss
.param lsel   = 45p

.model adcsel adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model dacsel dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model dffsel d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model invsel d_inverter(rise_delay=1p fall_delay=1p)
.model andsel d_and(rise_delay=1p fall_delay=1p)
.model pathsel d_and(rise_delay={lsel} fall_delay={lsel})
.model onesel d_pullup

Ain   [q0 q1 q2 q3 ckp ckn refc inj_en align] [d0 d1 d2 d3 dckp dckn dref den dalign] adcsel
Aone  one onesel

* ============================================================================
* Divider release
* ============================================================================
* armed on the first reference edge after align, retimed by ckp, released on
* the next ckn so that the divider leaves reset while its clock is low
Aarm  one   dref NULL dalign armed armedb dffsel
Async armed dckp NULL dalign synced syncedb dffsel
Arel  synced dckn NULL dalign drstb drstbb dffsel

* ============================================================================
* Window
* ============================================================================
Ainv0 d0 d0b invsel
Ainv2 d2 d2b invsel
Ainv3 d3 d3b invsel
Ahit  [d0b d1 d2b d3b den] hit andsel
Aflag hit dckn NULL dalign flag flagb dffsel
Asel  [flag dckp] dsel pathsel
Aselb dsel dselb invsel

* ============================================================================
* Window miss
* ============================================================================
* sampled on the reference edge, so it is valid from the falling edge
Aodd  [den dselb] outside andsel
Amiss outside dref NULL NULL dmiss dmissb dffsel

Aout  [dsel dselb dmiss drstb] [sel selb miss rstb] dacsel
Cin1  ckp vss 0.5f
Cin2  ckn vss 0.5f

.ends sel_gen
