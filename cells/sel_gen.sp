* ----------------------------------------------------------------------------
* sel_gen.sp : injection window, divider release and miss flag
* ----------------------------------------------------------------------------

* ============================================================================
* Static flip-flop with clear
* ============================================================================
* Rising-edge master-slave flop with local clock buffers. The window and miss
* flops clock once every 16 cycles, or never with injection off, so nothing
* here may hold state on a floating node.
.subckt sel_gen_dff d ck rst rstb q vdd vss

* local clocks
Ncp1 ckn  ck   vdd  vdd pmos_rvt l=20n nfin=2
Ncn1 ckn  ck   vss  vss nmos_rvt l=20n nfin=2
Ncp2 cki  ckn  vdd  vdd pmos_rvt l=20n nfin=2
Ncn2 cki  ckn  vss  vss nmos_rvt l=20n nfin=2

* master, open while ck is low
Nt1n m1   ckn  d    vss nmos_rvt l=20n nfin=2
Nt1p m1   cki  d    vdd pmos_rvt l=20n nfin=2
Nm2a m2   m1   vdd  vdd pmos_rvt l=20n nfin=2   $ NAND with rstb, clear forces m2 high
Nm2b m2   rstb vdd  vdd pmos_rvt l=20n nfin=2
Nm2c m2   m1   m2s  vss nmos_rvt l=20n nfin=2
Nm2d m2s  rstb vss  vss nmos_rvt l=20n nfin=2
Nf1p f1   m2   vdd  vdd pmos_rvt l=20n nfin=1   $ keeper, minimum size
Nf1n f1   m2   vss  vss nmos_rvt l=20n nfin=1
Nt2n m1   cki  f1   vss nmos_rvt l=20n nfin=1
Nt2p m1   ckn  f1   vdd pmos_rvt l=20n nfin=1

* slave, open while ck is high
Nt3n s1   cki  m2   vss nmos_rvt l=20n nfin=2
Nt3p s1   ckn  m2   vdd pmos_rvt l=20n nfin=2
Ns2a s2   s1   s2s  vdd pmos_rvt l=20n nfin=2   $ NOR with rst, clear forces s2 low
Ns2b s2s  rst  vdd  vdd pmos_rvt l=20n nfin=2
Ns2c s2   s1   vss  vss nmos_rvt l=20n nfin=1
Ns2d s2   rst  vss  vss nmos_rvt l=20n nfin=1
Nf2p f2   s2   vdd  vdd pmos_rvt l=20n nfin=1   $ keeper, minimum size
Nf2n f2   s2   vss  vss nmos_rvt l=20n nfin=1
Nt4n s1   ckn  f2   vss nmos_rvt l=20n nfin=1
Nt4p s1   cki  f2   vdd pmos_rvt l=20n nfin=1

* output
Nqp  q    s1   vdd  vdd pmos_rvt l=20n nfin=2
Nqn  q    s1   vss  vss nmos_rvt l=20n nfin=2

Cw1  ckn  vss {cwire}
Cw2  cki  vss {cwire}
Cw3  m1   vss {cwire}
Cw4  m2   vss {cwire}
Cw5  m2s  vss {cwire}
Cw6  f1   vss {cwire}
Cw7  s1   vss {cwire}
Cw8  s2   vss {cwire}
Cw9  s2s  vss {cwire}
Cw10 f2   vss {cwire}
.ends sel_gen_dff

* ============================================================================
* Select generator
* ============================================================================
.subckt sel_gen q0 q1 q2 q3 ckp ckn refc inj_en align sel selb miss rstb vdd vss

* clears
Nap  alignb align  vdd vdd pmos_rvt l=20n nfin=2
Nan  alignb align  vss vss nmos_rvt l=20n nfin=2
Nip  injb   inj_en vdd vdd pmos_rvt l=20n nfin=1
Nin  injb   inj_en vss vss nmos_rvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Divider release
* ----------------------------------------------------------------------------
* The reference edge is caught first, then retimed on ckp, and rstb rises
* after the following ckn edge. The divider therefore leaves reset while its
* clock is low, and its first count is one whole period after the retiming.
Xseen vdd     refc align alignb seen    vdd vss sel_gen_dff
Xsync seen    ckp  align alignb synced  vdd vss sel_gen_dff
Xrel  synced  ckn  align alignb release vdd vss sel_gen_dff
Nrp1 releaseb release vdd vdd pmos_rvt l=20n nfin=2
Nrn1 releaseb release vss vss nmos_rvt l=20n nfin=2
Nrp2 rstb releaseb vdd vdd pmos_rvt l=20n nfin=4    $ reset line of four divider stages
Nrn2 rstb releaseb vss vss nmos_rvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Window decode
* ----------------------------------------------------------------------------
* The decoded state is reached by a change of q0 alone, so it settles within
* one stage delay and is taken on the next ckn edge.
Ni1p q1b  q1   vdd  vdd pmos_rvt l=20n nfin=1
Ni1n q1b  q1   vss  vss nmos_rvt l=20n nfin=1
Nhap ha   q3   hax  vdd pmos_rvt l=20n nfin=2    $ NOR of q3, q2
Nhbp hax  q2   vdd  vdd pmos_rvt l=20n nfin=2
Nhcn ha   q3   vss  vss nmos_rvt l=20n nfin=1
Nhdn ha   q2   vss  vss nmos_rvt l=20n nfin=1
Nlap la   q0   lax  vdd pmos_rvt l=20n nfin=2    $ NOR of q1b, q0
Nlbp lax  q1b  vdd  vdd pmos_rvt l=20n nfin=2
Nlcn la   q0   vss  vss nmos_rvt l=20n nfin=1
Nldn la   q1b  vss  vss nmos_rvt l=20n nfin=1
Ndap hitb ha   vdd  vdd pmos_rvt l=20n nfin=1    $ NAND of both halves
Ndbp hitb la   vdd  vdd pmos_rvt l=20n nfin=1
Ndcn hitb la   hitx vss nmos_rvt l=20n nfin=2
Nddn hitx ha   vss  vss nmos_rvt l=20n nfin=2
Ndip hit  hitb vdd  vdd pmos_rvt l=20n nfin=1
Ndin hit  hitb vss  vss nmos_rvt l=20n nfin=1
Xen  hit ckn injb inj_en open vdd vss sel_gen_dff

* ----------------------------------------------------------------------------
* Window gate and select delay
* ----------------------------------------------------------------------------
* open changes half a period ahead of the ckp edge that it gates, so the
* NAND sees no race. The select path is slvt because its delay spreads less
* between ss hot and ff cold than rvt.
Ngap gate open vdd   vdd pmos_slvt l=20n nfin=1    $ holds sel low between windows
Ngbp gate ckp  vdd   vdd pmos_slvt l=20n nfin=4    $ closing edge, sets the falling select delay
Ngcn gate ckp  gatex vss nmos_slvt l=20n nfin=12   $ opening edge, kept faster than the closing one
Ngdn gatex open vss  vss nmos_slvt l=20n nfin=12

* The resistor into the split and the driver gates gives a delay that hardly
* moves with the corner, unlike a gate delay. The opening edge is the faster
* one, because the ring node loses the mux load while sel is high and its
* next rising edge comes a few ps early.
Rdly gate gated {8k*rscale}

* split into a matched pair, true leg through an inverter, false leg through a pass gate
Nspp win   gated vdd vdd pmos_slvt l=20n nfin=2
Nspn win   gated vss vss nmos_slvt l=20n nfin=2
Nsgn winb  vdd  gated vss nmos_slvt l=20n nfin=2
Nsgp winb  vss  gated vdd pmos_slvt l=20n nfin=2
* The cross-couple is kept at one rvt fin. Through the pass gate it holds
* gated against the resistor, so a stronger pair slows the split at ff and
* can stop it switching.
Nxap win   winb vdd  vdd pmos_rvt  l=20n nfin=1    $ weak cross-couple aligns the pair
Nxan win   winb vss  vss nmos_rvt  l=20n nfin=1
Nxbp winb  win  vdd  vdd pmos_rvt  l=20n nfin=1
Nxbn winb  win  vss  vss nmos_rvt  l=20n nfin=1

* select drivers, one inj_mux select pair each
Nsop sel   winb vdd  vdd pmos_slvt l=20n nfin=4    $ 16 fins of mux gate on each line
Nson sel   winb vss  vss nmos_slvt l=20n nfin=4
Nsbp selb  win  vdd  vdd pmos_slvt l=20n nfin=4
Nsbn selb  win  vss  vss nmos_slvt l=20n nfin=4
Nyap sel   selb vdd  vdd pmos_slvt l=20n nfin=1
Nyan sel   selb vss  vss nmos_slvt l=20n nfin=1
Nybp selb  sel  vdd  vdd pmos_slvt l=20n nfin=1
Nybn selb  sel  vss  vss nmos_slvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Miss flag
* ----------------------------------------------------------------------------
* The reference is taken as the window opens and again as it closes. The
* flag is a miss unless it was low at the opening and high at the closing.
* Both strobes are taken from the select lines, so the flag sees the window
* that the mux sees, and each is delayed by two inverters and a resistor.
* refc trails refp by 5 to 7 ps and the flop needs its setup time, so an
* undelayed strobe reads a reference edge just ahead of the opening as low.
Nq1p openb  sel    vdd vdd pmos_rvt l=20n nfin=2    $ select line load as one flop clock
Nq1n openb  sel    vss vss nmos_rvt l=20n nfin=2
Nq2p openx  openb  vdd vdd pmos_rvt l=20n nfin=1
Nq2n openx  openb  vss vss nmos_rvt l=20n nfin=1
Rq3  openx  opened {2k*rscale}
Nr1p closeb selb   vdd vdd pmos_rvt l=20n nfin=2
Nr1n closeb selb   vss vss nmos_rvt l=20n nfin=2
Nr2p closex closeb vdd vdd pmos_rvt l=20n nfin=1
Nr2n closex closeb vss vss nmos_rvt l=20n nfin=1
Rr3  closex closed {2k*rscale}

Xatopen refc opened align alignb early vdd vss sel_gen_dff
Nebp earlyb early vdd vdd pmos_rvt l=20n nfin=1
Nebn earlyb early vss vss nmos_rvt l=20n nfin=1
Nmap missd refc   vdd  vdd pmos_rvt l=20n nfin=1  $ NAND of refc and not early
Nmbp missd earlyb vdd  vdd pmos_rvt l=20n nfin=1
Nmcn missd refc   missx vss nmos_rvt l=20n nfin=1
Nmdn missx earlyb vss  vss nmos_rvt l=20n nfin=1
Xatclose missd closed align alignb miss vdd vss sel_gen_dff

Cw1  alignb   vss {cwire}
Cw2  injb     vss {cwire}
Cw3  seen     vss {cwire}
Cw4  synced   vss {cwire}
Cw5  release  vss {cwire}
Cw6  releaseb vss {cwire}
Cw7  q1b      vss {cwire}
Cw8  ha       vss {cwire}
Cw9  hax      vss {cwire}
Cw10 la       vss {cwire}
Cw11 lax      vss {cwire}
Cw12 hitb     vss {cwire}
Cw13 hitx     vss {cwire}
Cw14 hit      vss {cwire}
Cw15 open     vss {cwire}
Cw16 gate     vss {cwire}
Cw24 gated    vss {cwire}
Cw17 gatex    vss {cwire}
Cw18 win      vss {cwire}
Cw19 winb     vss {cwire}
Cw20 early    vss {cwire}
Cw21 earlyb   vss {cwire}
Cw22 missd    vss {cwire}
Cw23 missx    vss {cwire}
Cw25 openb    vss {cwire}
Cw26 openx    vss {cwire}
Cw27 opened   vss {cwire}
Cw28 closeb   vss {cwire}
Cw29 closex   vss {cwire}
Cw30 closed   vss {cwire}
.ends sel_gen
