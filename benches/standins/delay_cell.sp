* ----------------------------------------------------------------------------
* delay_cell.sp : behavioural stand-in of the starved ring stage
* ----------------------------------------------------------------------------
* The tail current is read from real unit devices on vbn and vfn with their
* drains held at a tail voltage, so the stand-in sees the bias levels that
* the transistor cell sees (every unit nmos_rvt l=160n nfin=1, one per code
* unit on vbn and 4 fine units on vfn).  It counts 12 base units on vbn where
* the transistor cell has ten, and cramp is tuned for 4.0 GHz at code 16 with
* that count.  Like the transistor cell, outp follows inp.

.subckt delay_cell inp inn outp outn cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss
.param cramp  = 6.9f
.param vtrip  = 0.35
.param vstop  = 0.6
.param greset = 1m
.param gflip  = 1m
.param cflip  = 3f
.param rout   = 2k
.param cout   = 3f
.param cin    = 2.0f

* ============================================================================
* Tail current
* ============================================================================
Vsu   su  vss 0.15
Nsu   su  vbn vss vss nmos_rvt l=160n nfin=1
Vsf   sf  vss 0.15
Nsf   sf  vfn vss vss nmos_rvt l=160n nfin=1
Bcode code vss V = (v(cb0) > 0.5*v(vdd) ? 1 : 0) + (v(cb1) > 0.5*v(vdd) ? 2 : 0)
+                + (v(cb2) > 0.5*v(vdd) ? 4 : 0) + (v(cb3) > 0.5*v(vdd) ? 8 : 0)
+                + (v(cb4) > 0.5*v(vdd) ? 16 : 0)
Btail tail vss V = -(12 + v(code))*i(Vsu) - 4*i(Vsf)

* ============================================================================
* Starved ramps
* ============================================================================
* One ramp per edge direction, charged by the tail current from the input
* crossing and cleared on the opposite input level with a time constant of
* cramp/greset = 6.9 ps.  Every edge therefore starts from the same state and
* the delay, vtrip*cramp/I_tail, carries no memory of the previous period into
* an injected one.
Bdir  up  vss V = 0.5*(1 + tanh((v(inp) - v(inn))/0.05))
Brr   vss rr  I = v(tail)*v(up)*0.5*(1 - tanh((v(rr) - vstop)/0.02)) - greset*(1 - v(up))*v(rr)
Brf   vss rf  I = v(tail)*(1 - v(up))*0.5*(1 - tanh((v(rf) - vstop)/0.02)) - greset*v(up)*v(rf)
Crr   rr  vss {cramp}
Crf   rf  vss {cramp}
Rrr   rr  vdd 1g
Rrf   rf  vdd 1g

* ============================================================================
* Output latch
* ============================================================================
* set by the rising ramp, reset by the falling one, held in between
Bflip vss flip I = gflip*(0.5*(1 + tanh((v(rr) - vtrip)/0.01))*(1 - v(flip))
+                - 0.5*(1 + tanh((v(rf) - vtrip)/0.01))*v(flip))
Cflip flip vss {cflip}
Rflip flip vdd 1g
Bop   op  vss V = v(vdd)*v(flip)
Bon   on  vss V = v(vdd)*(1 - v(flip))
Rop   op  outp {rout}
Ron   on  outn {rout}
Cop   outp vss {cout}
Con   outn vss {cout}

* ============================================================================
* Input load
* ============================================================================
* gate load of the transistor cell, 2.0 fF on each input at tt
Cinp  inp vss {cin}
Cinn  inn vss {cin}

.ends delay_cell
