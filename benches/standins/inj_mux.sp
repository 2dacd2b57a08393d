* ----------------------------------------------------------------------------
* inj_mux.sp : behavioural stand-in of the injection mux
* ----------------------------------------------------------------------------

.subckt inj_mux fbp fbn refp refn sel selb outp outn vdd vss
.param rout   = 2.5k
.param cout   = 0.5f
.param cin    = 0.3f

* The series resistance is the on resistance of the transistor pass gates,
* so a delay cell of either kind sees the same RC behind the mux.

* blend, reference while sel is high
Bsel  s   vss V = 0.5*(1 + tanh((v(sel) - v(selb))/0.05))
Bop   op  vss V = v(fbp) + v(s)*(v(refp) - v(fbp))
Bon   on  vss V = v(fbn) + v(s)*(v(refn) - v(fbn))
Rop   op  outp {rout}
Ron   on  outn {rout}
Cop   outp vss {cout}
Con   outn vss {cout}

* input load
Cfp   fbp  vss {cin}
Cfn   fbn  vss {cin}
Crp   refp vss {cin}
Crn   refn vss {cin}

.ends inj_mux
