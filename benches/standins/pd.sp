* ----------------------------------------------------------------------------
* pd.sp : behavioural stand-in of the clocked phase detector
* ----------------------------------------------------------------------------
* A master tracks the sign of fbp - fbn while refp is low and holds it from
* the rising reference edge, and a slave passes the held sign on while refp
* is high.  early is therefore set for a ring edge ahead of refp and holds
* for a whole reference cycle.  The trim inputs are left unused.

.subckt pd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late
+ vdd vss
.param gtrack = 1m
.param chold  = 2f
.param rout   = 500

* ============================================================================
* Data, ring or reference
* ============================================================================
Bcal  cal  vss V = v(cal_en) > 0.5*v(vdd) ? 1 : 0
Rcal  cal  vss 1meg
Bdat  dat  vss V = 0.5*v(vdd)*(1 + tanh(((1 - v(cal))*(v(fbp) - v(fbn))
+                + v(cal)*(v(refp) - v(refn)))/0.02))

* ============================================================================
* Master and slave
* ============================================================================
* The leaks go to vdd, because a node settling exactly on 0 V for a whole
* cycle decays into denormal numbers and stops the transient.
* The slave opens only well above mid swing, so it has closed before the
* master opens again on the falling edge and the decision holds through it.
Bclk  clk  vss V = 0.5*(1 + tanh((v(refp) - v(refn))/0.02))
Bslv  slv  vss V = 0.5*(1 + tanh((v(refp) - v(refn) - 0.3*v(vdd))/0.02))
Bm    vss  m   I = gtrack*(1 - v(clk))*(v(dat) - v(m))
Cm    m    vss {chold}
Rm    m    vdd 1g
Bs    vss  s   I = gtrack*v(slv)*(0.5*v(vdd)*(1 + tanh((v(m) - 0.5*v(vdd))/0.01)) - v(s))
Cs    s    vss {chold}
Rs    s    vdd 1g

* ============================================================================
* Outputs
* ============================================================================
Be    xe   vss V = 0.5*v(vdd)*(1 + tanh((v(s) - 0.5*v(vdd))/0.01))
Bl    xl   vss V = 0.5*v(vdd)*(1 - tanh((v(s) - 0.5*v(vdd))/0.01))
Re    xe   early {rout}
Rl    xl   late  {rout}
Cin1  fbp  vss 0.3f
Cin2  fbn  vss 0.3f

.ends pd
