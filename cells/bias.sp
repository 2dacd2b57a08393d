* ----------------------------------------------------------------------------
* bias.sp : ring bias, coarse unit and fine V-to-I
* ----------------------------------------------------------------------------

.subckt bias vfine en vbn vfn vbp vdd vss

* ============================================================================
* Enable
* ============================================================================
Nenp  enb   en    vdd   vdd pmos_rvt l=20n  nfin=2    $ drives three static gates
Nenn  enb   en    vss   vss nmos_rvt l=20n  nfin=2    $ as Nenp

* ============================================================================
* Reference current
* ============================================================================
* The loop holds the sense gate across Rref, so the current is Vgs/R. Its
* spread over the corners is far smaller than that of a supply-referred
* resistor, because the sense Vgs moves little between ss hot and ff cold.
Npd   pg    pg    vdd   vdd pmos_lvt l=80n  nfin=2    $ mirror diode, 80 nm for matching and output resistance
Npa   sa    pg    vdd   vdd pmos_lvt l=80n  nfin=2    $ 1:1 into the sense device
Nsns  sa    rb    vss   vss nmos_lvt l=160n nfin=2    $ lvt leaves headroom for the follower
Nfol  pg    sa    rb    vss nmos_slvt l=40n nfin=8    $ slvt and wide, low Vgs for headroom
Rref  rb    vss   {80k*rscale}                        $ 3.6 uA at tt

* start-up, pulls the mirror on until vbn has risen
* Sensing vbn and not the loop's own node avoids a stuck state in which the
* kick itself starves the follower of headroom and keeps its detector set.
Nskp  sk    vbn   vdd   vdd pmos_rvt l=160n nfin=1    $ weak, so that any running bias flips it
Nskn  sk    vbn   vss   vss nmos_lvt l=20n  nfin=2    $ trips near 0.25 V, below every running vbn
Nkck  pg    sk    ke    vss nmos_rvt l=160n nfin=1    $ weak kick
Nken  ke    en    vss   vss nmos_rvt l=20n  nfin=1    $ no kick while disabled

* shut-down
Npof  pg    en    vdd   vdd pmos_rvt l=20n  nfin=2    $ holds the mirror off

* ============================================================================
* Coarse unit gate
* ============================================================================
* A coarse unit (nmos_rvt l=160n nfin=1) carries half the reference current.
* The branch runs at four times the reference so that vbn settles within a
* few ns against the gates of both tail banks.
Npb   vbn   pg    vdd   vdd pmos_lvt l=80n  nfin=8    $ 4x the reference
Ndb   vbn   vbn   vss   vss nmos_rvt l=160n nfin=8    $ eight units at the unit density
Nbof  vbn   enb   vss   vss nmos_rvt l=20n  nfin=2    $ tails off while disabled

* ============================================================================
* Pump bias
* ============================================================================
* A pmos_lvt l=80n nfin=2 at vbp carries the reference current (3.6 uA at tt).
Nvbp  vbp   vbn   vss   vss nmos_rvt l=160n nfin=2    $ reference current
Npvp  vbp   vbp   vdd   vdd pmos_lvt l=80n  nfin=2    $ pump bias diode
Npvo  vbp   en    vdd   vdd pmos_rvt l=20n  nfin=2    $ pump sources off while disabled

* ============================================================================
* Fine V-to-I
* ============================================================================
* Source-degenerated slvt input, so the 0.20 to 0.50 V span of the pump stays
* above its threshold. The fixed offset keeps the fine tail conducting at the
* bottom of the span.
Nvi   vd    vfine vs    vss nmos_slvt l=40n nfin=4    $ slvt, conducts from vfine 0.20 V
Rvi   vs    vss   {66k*rscale}                        $ sets the fine gain
Npvd  vd    vd    vdd   vdd pmos_lvt l=80n  nfin=4    $ low Vgs keeps the input out of triode
Npvm  vfn   vd    vdd   vdd pmos_lvt l=80n  nfin=12   $ gain of three after the input
Npfo  vfn   pg    vdd   vdd pmos_lvt l=80n  nfin=1    $ offset, half the reference current
Ndf   vfn   vfn   vss   vss nmos_rvt l=160n nfin=4    $ copy of the fine tail
Npvf  vd    en    vdd   vdd pmos_rvt l=20n  nfin=2    $ input mirror off while disabled
Nfof  vfn   enb   vss   vss nmos_rvt l=20n  nfin=2    $ fine tails off while disabled

* ============================================================================
* Wire load
* ============================================================================
Cw1   enb   vss   {cwire}
Cw2   pg    vss   {cwire}
Cw3   sa    vss   {cwire}
Cw4   rb    vss   {cwire}
Cw5   sk    vss   {cwire}
Cw6   ke    vss   {cwire}
Cw7   vd    vss   {cwire}
Cw8   vs    vss   {cwire}

.ends bias
