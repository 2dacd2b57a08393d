* ----------------------------------------------------------------------------
* cp.sp : behavioural stand-in of the bang-bang charge pump
* ----------------------------------------------------------------------------
* vbp and vbn are accepted and left unused, because the packet is an ideal
* current of fixed width.

.subckt cp early late win cp_en boost fup fdn vf_preset vfine vbp vbn vdd vss
.param ipacket = 0.87u
.param gear    = 8
.param rshot   = 14.4k
.param cshot   = 10f
.param vmid    = 0.35
.param gpreset = 1m

* ============================================================================
* Static controls
* ============================================================================
Ben   en   vss V = (v(cp_en) > 0.5*v(vdd) || v(fup) > 0.5*v(vdd) || v(fdn) > 0.5*v(vdd)) ? 1 : 0
Bgear mult vss V = v(boost) > 0.5*v(vdd) ? gear : 1
Bfrc  frc  vss V = v(fup) > 0.5*v(vdd) ? 1 : (v(fdn) > 0.5*v(vdd) ? -1 : 0)
Bpre  pre  vss V = v(vf_preset) > 0.5*v(vdd) ? 1 : 0
Ren   en   vss 1meg
Rmult mult vss 1meg
Rfrc  frc  vss 1meg
Rpre  pre  vss 1meg

* ============================================================================
* One-shot on the falling edge of win
* ============================================================================
* The packet lasts while win is low and its RC-delayed copy is still high,
* which is rshot*cshot*ln(2) = 100 ps.
Bwin  wb   vss V = 0.5*(1 + tanh((v(win) - 0.5*v(vdd))/0.02))
Rshot wb   wd   {rshot}
Cshot wd   vss  {cshot}
Bgate gate vss V = (1 - v(wb))*0.5*(1 + tanh((v(wd) - 0.5)/0.02))

* ============================================================================
* Packet and preset
* ============================================================================
* late pulls vfine up, early pulls it down, fup and fdn override both
Bdir  dir  vss V = abs(v(frc)) > 0.5 ? v(frc) : (v(late) - v(early))/v(vdd)
Bpk   vss  vfine I = v(en)*v(gate)*v(mult)*ipacket*v(dir)
Bset  vss  vfine I = v(pre)*gpreset*(vmid - v(vfine))

.ends cp
