* ----------------------------------------------------------------------------
* ref_buf.sp : behavioural stand-in of the reference buffer
* ----------------------------------------------------------------------------

.subckt ref_buf ref_in refp refn refc vdd vss
.param rout   = 1k
.param cint   = 4f
.param cin    = 1f

* threshold at mid supply
Bp    xp  vss V = 0.5*v(vdd)*(1 + tanh((v(ref_in) - 0.5*v(vdd))/0.03))
Bn    xn  vss V = 0.5*v(vdd)*(1 - tanh((v(ref_in) - 0.5*v(vdd))/0.03))

* outputs with finite edges
Rp    xp  refp {rout}
Rn    xn  refn {rout}
Rc    xp  refc {rout}
Cp    refp vss {cint}
Cn    refn vss {cint}
Cc    refc vss {cint}
Cin   ref_in vss {cin}

.ends ref_buf
