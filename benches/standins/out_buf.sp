* ----------------------------------------------------------------------------
* out_buf.sp : behavioural stand-in of the output buffer
* ----------------------------------------------------------------------------

.subckt out_buf in out vdd vss
.param rout   = 500
.param cin    = 0.5f

Bo    x   vss V = 0.5*v(vdd)*(1 + tanh((v(in) - 0.5*v(vdd))/0.03))
Ro    x   out {rout}
Cin   in  vss {cin}

.ends out_buf
