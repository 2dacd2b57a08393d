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
* Ring taps
* ============================================================================
* The window follows stage 1, which crosses a quarter period before the
* replaced feedback edge and, after an injection, a quarter period after the
* reference. A ring node rises fast and falls slowly, and the two cross near
* 0.6 of the supply, so each tap switches there and the taps of p1 and n1
* move together. The feedback nodes carry identical taps, so the four ring
* nodes see one load, and the ring bench hangs the same taps on its ring.
.subckt sel_gen_tap s1p s1n s2p s2n ta tb vdd vss
Ntap ta   s1n  vdd  vdd pmos_slvt l=20n nfin=8    $ 4:1 puts the threshold near the crossing level
Ntan ta   s1n  vss  vss nmos_slvt l=20n nfin=2
Ntbp tb   s1p  vdd  vdd pmos_slvt l=20n nfin=8
Ntbn tb   s1p  vss  vss nmos_slvt l=20n nfin=2
Ntcp tc   s2p  vdd  vdd pmos_slvt l=20n nfin=8
Ntcn tc   s2p  vss  vss nmos_slvt l=20n nfin=2
Ntdp td   s2n  vdd  vdd pmos_slvt l=20n nfin=8
Ntdn td   s2n  vss  vss nmos_slvt l=20n nfin=2

* steering
* Each tap output is also driven by a weak inverter from the tap that switched
* a quarter period earlier, which already holds the level that this tap is
* about to take. The tap then trips ahead of its own threshold by an amount
* that grows as the ring edge slows, so the select delay spreads far less
* from ss to ff. The steering adds no load on the ring nodes.
Nsap ta   td   vdd  vdd pmos_slvt l=20n nfin=1
Nsan ta   td   vss  vss nmos_slvt l=20n nfin=1
Nsbp tb   tc   vdd  vdd pmos_slvt l=20n nfin=1
Nsbn tb   tc   vss  vss nmos_slvt l=20n nfin=1
Nscp tc   ta   vdd  vdd pmos_slvt l=20n nfin=1
Nscn tc   ta   vss  vss nmos_slvt l=20n nfin=1
Nsdp td   tb   vdd  vdd pmos_slvt l=20n nfin=1
Nsdn td   tb   vss  vss nmos_slvt l=20n nfin=1

Cw1  tc vss {cwire}
Cw2  td vss {cwire}
.ends sel_gen_tap

* ============================================================================
* Select generator
* ============================================================================
.subckt sel_gen q0 q1 q2 q3 ckp ckn s1p s1n s2p s2n refc inj_en align sel selb miss rstb
+ vdd vss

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
* Ring taps
* ----------------------------------------------------------------------------
Xtap s1p s1n s2p s2n ta tb vdd vss sel_gen_tap

* ----------------------------------------------------------------------------
* Window decode
* ----------------------------------------------------------------------------
* The decoded state is reached by a change of q0 alone, so it settles within
* one stage delay. It is taken as s1n falls, three quarters of a period ahead
* of the window, and open then changes only while s1n is low.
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
Xen  hit  ta   injb inj_en open vdd vss sel_gen_dff

* tb carries the clock load that the window flop puts on ta
Ntlp tbl  tb   vdd  vdd pmos_rvt l=20n nfin=2
Ntln tbl  tb   vss  vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Window timer
* ----------------------------------------------------------------------------
* A reference that stops while the window is open would hold stage 1, and the
* whole ring, until it moves again. The RC trips late and closes the window
* through pass 0.51 ns after sel rises at tt and 0.34 ns at ff, with the
* reference held low in the core (window runs of the injection bench in the
* CI run of commit c367e43), longer than a whole window at 2.8 GHz (0.18 ns).
Nmtp tmb  sel  vdd  vdd pmos_rvt l=20n nfin=1
Nmtn tmb  sel  vss  vss nmos_rvt l=20n nfin=1
Nmsp tmd  selb vdd  vdd pmos_rvt l=20n nfin=1    $ same load on selb
Nmsn tmd  selb vss  vss nmos_rvt l=20n nfin=1
Rtm  tmb  tmr  {100k*rscale}
Ctm  tmr  vss  {5f*cscale}
Nltp late tmr  vdd  vdd pmos_rvt l=20n nfin=1
Nltn late tmr  vss  vss nmos_rvt l=20n nfin=1
Nonp openn open vdd vdd pmos_rvt l=20n nfin=1
Nonn openn open vss vss nmos_rvt l=20n nfin=1
Npap pass openn passx vdd pmos_rvt l=20n nfin=2  $ NOR of openn and late
Npbp passx late vdd  vdd pmos_rvt l=20n nfin=2
Npcn pass openn vss  vss nmos_rvt l=20n nfin=1
Npdn pass late  vss  vss nmos_rvt l=20n nfin=1
Nppp passn pass vdd  vdd pmos_rvt l=20n nfin=2
Nppn passn pass vss  vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Select legs
* ----------------------------------------------------------------------------
* sel and selb come from identical legs, each a pass gate on its stage-1 tap
* and three inverters. While pass is low the gates are off and a clamp holds
* each leg closed, and each leg carries an unbiased copy of the other's clamp.
* The delay from the stage-1 crossing to a sel edge must lie between 15 ps and
* an eighth of the period at 4.4 GHz.
Ngan wa   pass  ta   vss nmos_slvt l=20n nfin=2
Ngap wa   passn ta   vdd pmos_slvt l=20n nfin=2
Nkap wa   pass  vdd  vdd pmos_slvt l=20n nfin=1    $ holds sel low between windows
Nkan wa   vss   vss  vss nmos_slvt l=20n nfin=1    $ unbiased copy of the selb clamp
Ngbn wb   pass  tb   vss nmos_slvt l=20n nfin=2
Ngbp wb   passn tb   vdd pmos_slvt l=20n nfin=2
Nkbn wb   passn vss  vss nmos_slvt l=20n nfin=1    $ holds selb high between windows
Nkbp wb   vdd   vdd  vdd pmos_slvt l=20n nfin=1    $ unbiased copy of the sel clamp

Nuap ua   wa   vdd  vdd pmos_slvt l=20n nfin=3
Nuan ua   wa   vss  vss nmos_slvt l=20n nfin=3
Nubp ub   wb   vdd  vdd pmos_slvt l=20n nfin=3
Nubn ub   wb   vss  vss nmos_slvt l=20n nfin=3
Nvap va   ua   vdd  vdd pmos_slvt l=20n nfin=3
Nvan va   ua   vss  vss nmos_slvt l=20n nfin=3
Nvbp vb   ub   vdd  vdd pmos_slvt l=20n nfin=3
Nvbn vb   ub   vss  vss nmos_slvt l=20n nfin=3

* select drivers, each line on the mux and its load dummy
Rva  va    va_drv {5k*rscale}                      $ sets the delay level, about 1 ps a kOhm
Rvb  vb    vb_drv {5k*rscale}
Nsop sel   va_drv vdd vdd pmos_slvt l=20n nfin=8   $ 64 fins of mux gate on each line
Nson sel   va_drv vss vss nmos_slvt l=20n nfin=8
Nsbp selb  vb_drv vdd vdd pmos_slvt l=20n nfin=8
Nsbn selb  vb_drv vss vss nmos_slvt l=20n nfin=8
Nyap sel   selb vdd  vdd pmos_slvt l=20n nfin=1    $ weak cross-couple aligns the pair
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
Cw7  ta       vss {cwire}
Cw8  tb       vss {cwire}
Cw9  q1b      vss {cwire}
Cw10 ha       vss {cwire}
Cw11 hax      vss {cwire}
Cw12 la       vss {cwire}
Cw13 lax      vss {cwire}
Cw14 hitb     vss {cwire}
Cw15 hitx     vss {cwire}
Cw16 hit      vss {cwire}
Cw17 open     vss {cwire}
Cw18 tbl      vss {cwire}
Cw19 tmb      vss {cwire}
Cw20 tmd      vss {cwire}
Cw21 tmr      vss {cwire}
Cw22 late     vss {cwire}
Cw23 openn    vss {cwire}
Cw24 pass     vss {cwire}
Cw25 passx    vss {cwire}
Cw26 passn    vss {cwire}
Cw27 wa       vss {cwire}
Cw28 wb       vss {cwire}
Cw29 ua       vss {cwire}
Cw30 ub       vss {cwire}
Cw31 va       vss {cwire}
Cw32 vb       vss {cwire}
Cw33 early    vss {cwire}
Cw34 earlyb   vss {cwire}
Cw35 missd    vss {cwire}
Cw36 missx    vss {cwire}
Cw37 openb    vss {cwire}
Cw38 openx    vss {cwire}
Cw39 opened   vss {cwire}
Cw40 closeb   vss {cwire}
Cw41 closex   vss {cwire}
Cw42 closed   vss {cwire}
Cw43 va_drv   vss {cwire}
Cw44 vb_drv   vss {cwire}
.ends sel_gen
