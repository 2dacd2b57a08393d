* ----------------------------------------------------------------------------
* cp.sp : bang-bang charge pump with fixed packets
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt cp_inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=1
Nmn y a vss vss nmos_rvt l=20n nfin=1
.ends cp_inv

* switch gate driver, two fins to keep the seven-fin switch edges short
.subckt cp_drv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=2
Nmn y a vss vss nmos_rvt l=20n nfin=2
.ends cp_drv

.subckt cp_nand2 a b y vdd vss
Nmpa y a vdd vdd pmos_rvt l=20n nfin=1
Nmpb y b vdd vdd pmos_rvt l=20n nfin=1
Nmna y a x   vss nmos_rvt l=20n nfin=2
Nmnb x b vss vss nmos_rvt l=20n nfin=2
Cx   x vss {cwire}
.ends cp_nand2

.subckt cp_nand3 a b c y vdd vss
Nmpa y a vdd vdd pmos_rvt l=20n nfin=1
Nmpb y b vdd vdd pmos_rvt l=20n nfin=1
Nmpc y c vdd vdd pmos_rvt l=20n nfin=1
Nmna y a x1  vss nmos_rvt l=20n nfin=2
Nmnb x1 b x2 vss nmos_rvt l=20n nfin=2
Nmnc x2 c vss vss nmos_rvt l=20n nfin=2
Cx1  x1 vss {cwire}
Cx2  x2 vss {cwire}
.ends cp_nand3

.subckt cp_nor3 a b c y vdd vss
Nmpa x1 a vdd vdd pmos_rvt l=20n nfin=2
Nmpb x2 b x1  vdd pmos_rvt l=20n nfin=2
Nmpc y  c x2  vdd pmos_rvt l=20n nfin=2
Nmna y a vss vss nmos_rvt l=20n nfin=1
Nmnb y b vss vss nmos_rvt l=20n nfin=1
Nmnc y c vss vss nmos_rvt l=20n nfin=1
Cx1  x1 vss {cwire}
Cx2  x2 vss {cwire}
.ends cp_nor3

* y = !((a & b) | c)
.subckt cp_aoi21 a b c y vdd vss
Nmpa x a vdd vdd pmos_rvt l=20n nfin=2
Nmpb x b vdd vdd pmos_rvt l=20n nfin=2
Nmpc y c x   vdd pmos_rvt l=20n nfin=2
Nmna y a z   vss nmos_rvt l=20n nfin=2
Nmnb z b vss vss nmos_rvt l=20n nfin=2
Nmnc y c vss vss nmos_rvt l=20n nfin=1
Cx   x vss {cwire}
Cz   z vss {cwire}
.ends cp_aoi21

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------

.subckt cp early late win cp_en boost fup fdn vf_preset vfine vbp vbn vdd vss

* local bias from vbp
* The root is half of the bias block's pump diode (pmos_lvt l=80n nfin=2).
* Every leg is a stack of three devices behind a switch and the legs differ
* only in nfin, so the ramp and pump currents keep their ratio at every corner.
* The stack holds the current within a few percent over vfine 0.2 to 0.5 V.
Nmroot  nb   vbp  vdd  vdd pmos_lvt l=80n nfin=1  $ half of the bias reference, 1.7 uA at tt
Nmnbs   nb   nb   nb1  vss nmos_rvt l=20n nfin=16  $ diode stack, 16 units
Nmnb1   nb1  nb   nb2  vss nmos_rvt l=20n nfin=16
Nmnb2   nb2  nb   nb3  vss nmos_rvt l=20n nfin=16
Nmnbw   nb3  vdd  vss  vss nmos_rvt l=40n nfin=16  $ always-on copy of the pump switch
Nmlgs   pb   nb   nl1  vss nmos_rvt l=20n nfin=15  $ feeds the p diode, one fin short to balance up and down
Nmlg1   nl1  nb   nl2  vss nmos_rvt l=20n nfin=15
Nmlg2   nl2  nb   nl3  vss nmos_rvt l=20n nfin=15
Nmlgw   nl3  vdd  vss  vss nmos_rvt l=40n nfin=15
Nmpbs   pb   pb   pb1  vdd pmos_rvt l=20n nfin=16  $ diode stack, 16 units
Nmpb1   pb1  pb   pb2  vdd pmos_rvt l=20n nfin=16
Nmpb2   pb2  pb   pb3  vdd pmos_rvt l=20n nfin=16
Nmpbw   pb3  vss  vdd  vdd pmos_rvt l=40n nfin=16
Cnb     nb   vss  {300f*cscale}                    $ holds the gates against switch kicks
Cpb     pb   vdd  {300f*cscale}

* one-shot
* The ramp runs from the same gate as the up legs, so the packet charge is set
* by Ctime and the trip voltage and does not follow the bias current.
Nmtms   ramp pb   tm1  vdd pmos_rvt l=20n nfin=16  $ ramp source, 16 units
Nmtm1   tm1  pb   tm2  vdd pmos_rvt l=20n nfin=16
Nmtm2   tm2  pb   tm3  vdd pmos_rvt l=20n nfin=16
Nmtmw   tm3  vss  vdd  vdd pmos_rvt l=40n nfin=16
Nmtrst  ramp win  vss  vss nmos_rvt l=20n nfin=2  $ holds the ramp low while win is high
Ctime   ramp vss  {1.3f*cscale}                    $ packet size
Xtrip1  ramp trip1 vdd vss cp_inv
Xtrip2  trip1 trip vdd vss cp_inv
Xenb    cp_en enb vdd vss cp_inv
Xpulse  win trip enb pulse vdd vss cp_nor3

* direction: fup and fdn override early and late
Xfupb   fup fupb vdd vss cp_inv
Xfdnb   fdn fdnb vdd vss cp_inv
Xupdb   late fdnb fup updirb vdd vss cp_aoi21
Xdndb   early fupb fdn dndirb vdd vss cp_aoi21
Xupd    updirb updir vdd vss cp_inv
Xdnd    dndirb dndir vdd vss cp_inv

* switch gates
Xuptg   pulse updir upbt vdd vss cp_nand2
Xupag   pulse updir boost upba0 vdd vss cp_nand3
Xupad0  upba0 upba1 vdd vss cp_drv
Xupad1  upba1 upba vdd vss cp_drv
Xdntg   pulse dndir dnbt vdd vss cp_nand2
Xdntd   dnbt dnt vdd vss cp_inv
Xdnag   pulse dndir boost dnba vdd vss cp_nand3
Xdnad   dnba dna vdd vss cp_drv

* up legs, switched at the supply end so vfine never shares charge with them
* The switches are 40 nm long because their off current feeds vfine through
* the stacks, and at ss and 125 C it halves against 20 nm.
Nmuts   ut1  upbt vdd  vdd pmos_rvt l=40n nfin=2  $ tracking, 2 units
Nmut1   ut2  pb   ut1  vdd pmos_rvt l=20n nfin=2
Nmut2   ut3  pb   ut2  vdd pmos_rvt l=20n nfin=2
Nmut3   vfine pb  ut3  vdd pmos_rvt l=20n nfin=2
Nmuas   ua1  upba vdd  vdd pmos_rvt l=40n nfin=17  $ acquisition, 17 more units
Nmua1   ua2  pb   ua1  vdd pmos_rvt l=20n nfin=17
Nmua2   ua3  pb   ua2  vdd pmos_rvt l=20n nfin=17
Nmua3   vfine pb  ua3  vdd pmos_rvt l=20n nfin=17

* down legs
Nmdts   dt1  dnt  vss  vss nmos_rvt l=40n nfin=2  $ tracking, 2 units
Nmdt1   dt2  nb   dt1  vss nmos_rvt l=20n nfin=2
Nmdt2   dt3  nb   dt2  vss nmos_rvt l=20n nfin=2
Nmdt3   vfine nb  dt3  vss nmos_rvt l=20n nfin=2
Nmdas   da1  dna  vss  vss nmos_rvt l=40n nfin=17  $ acquisition, 17 more units
Nmda1   da2  nb   da1  vss nmos_rvt l=20n nfin=17
Nmda2   da3  nb   da2  vss nmos_rvt l=20n nfin=17
Nmda3   vfine nb  da3  vss nmos_rvt l=20n nfin=17

* preset to mid span
* The divider meets vfine directly and is switched at both ends, so it draws
* nothing once released and leaves no floating node behind.
Xprb    vf_preset presetb vdd vss cp_inv
Nmpre   rtop presetb vdd vdd pmos_rvt l=40n nfin=5  $ one fin more than the nmos for equal on-resistance
Nmnre   rbot vf_preset vss vss nmos_rvt l=40n nfin=4
Rtop    rtop vfine {40k*rscale}
Rbot    vfine rbot {40k*rscale}

* wire load
Cw1  nb     vss {cwire}
Cw2  nb1    vss {cwire}
Cw3  nb2    vss {cwire}
Cw4  nb3    vss {cwire}
Cw5  nl1    vss {cwire}
Cw6  nl2    vss {cwire}
Cw7  nl3    vss {cwire}
Cw8  pb     vss {cwire}
Cw9  pb1    vss {cwire}
Cw10 pb2    vss {cwire}
Cw11 pb3    vss {cwire}
Cw12 tm1    vss {cwire}
Cw13 tm2    vss {cwire}
Cw14 tm3    vss {cwire}
Cw15 ramp   vss {cwire}
Cw16 trip1  vss {cwire}
Cw17 trip   vss {cwire}
Cw18 enb    vss {cwire}
Cw19 pulse  vss {cwire}
Cw20 fupb   vss {cwire}
Cw21 fdnb   vss {cwire}
Cw22 updirb vss {cwire}
Cw23 dndirb vss {cwire}
Cw24 updir  vss {cwire}
Cw25 dndir  vss {cwire}
Cw26 upbt   vss {cwire}
Cw27 upba0  vss {cwire}
Cw28 upba1  vss {cwire}
Cw29 upba   vss {cwire}
Cw30 dnbt   vss {cwire}
Cw31 dnt    vss {cwire}
Cw32 dnba   vss {cwire}
Cw33 dna    vss {cwire}
Cw34 ut1    vss {cwire}
Cw35 ut2    vss {cwire}
Cw36 ut3    vss {cwire}
Cw37 ua1    vss {cwire}
Cw38 ua2    vss {cwire}
Cw39 ua3    vss {cwire}
Cw40 dt1    vss {cwire}
Cw41 dt2    vss {cwire}
Cw42 dt3    vss {cwire}
Cw43 da1    vss {cwire}
Cw44 da2    vss {cwire}
Cw45 da3    vss {cwire}
Cw46 presetb vss {cwire}
Cw47 rtop   vss {cwire}
Cw48 rbot   vss {cwire}
.ends cp
