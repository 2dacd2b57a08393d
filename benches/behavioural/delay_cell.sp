* ----------------------------------------------------------------------------
* delay_cell.sp : ring stage on a behavioural tail, for the settling run
* ----------------------------------------------------------------------------
* The switching devices, the latch and the load capacitors are the
* transistor stage's, so the edges keep their shape. The tail bank is a
* current sink: unit devices on vbn and vfn, with their drains held at
* vtail, give the current of the base, the band code and the fine tail, and
* the loop bench fits base_gain and fine_gain at each corner to the
* transistor ring's frequency at the band code.

.subckt delay_cell inp inn outp outn cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss
.param base_gain = 1.2
.param fine_gain = 1.2
.param vtail     = 0.1
.param vknee     = 0.02

* ============================================================================
* Starved inverters and latch
* ============================================================================
Nip   outn inp  vdd  vdd pmos_rvt l=40n nfin=12
Nin   outn inp  tail vss nmos_rvt l=20n nfin=24
Njp   outp inn  vdd  vdd pmos_rvt l=40n nfin=12
Njn   outp inn  tail vss nmos_rvt l=20n nfin=24
Nlap  outn outp vdd  vdd pmos_rvt l=40n nfin=16
Nlan  outn outp tail vss nmos_rvt l=20n nfin=16
Nlbp  outp outn vdd  vdd pmos_rvt l=40n nfin=16
Nlbn  outp outn tail vss nmos_rvt l=20n nfin=16

* ============================================================================
* Load
* ============================================================================
Ncpn  vss  outp vss  vss nmos_rvt l=80n nfin=7
Ncpp  vdd  outp vdd  vdd pmos_rvt l=80n nfin=7
Ncnn  vss  outn vss  vss nmos_rvt l=80n nfin=7
Ncnp  vdd  outn vdd  vdd pmos_rvt l=80n nfin=7

* ============================================================================
* Tail
* ============================================================================
Vsu   su   vss {vtail}
Nsu   su   vbn vss vss nmos_rvt l=160n nfin=1
Vsf   sf   vss {vtail}
Nsf   sf   vfn vss vss nmos_rvt l=160n nfin=4
Bcode code vss V = (v(cb0) > 0.5*v(vdd) ? 1 : 0) + (v(cb1) > 0.5*v(vdd) ? 2 : 0)
+                + (v(cb2) > 0.5*v(vdd) ? 4 : 0) + (v(cb3) > 0.5*v(vdd) ? 8 : 0)
+                + (v(cb4) > 0.5*v(vdd) ? 16 : 0)
Rcode code vss 1meg

* The sink leaves its current as the tail node nears ground, as the bank does.
Btail tail vss I = -(base_gain*(10 + v(code))*i(Vsu) + fine_gain*i(Vsf))
+                * tanh(max(v(tail), 0)/vknee)
Cw1   tail vss {cwire}

.ends delay_cell
