* ----------------------------------------------------------------------------
* pd.sp : clocked phase detector with replica paths and trim
* ----------------------------------------------------------------------------

.subckt pd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late
+ vdd vss

* refc is not used, because the clock leg splits refp and refn itself.

* ----------------------------------------------------------------------------
* Mode control
* ----------------------------------------------------------------------------
Ncbn  calb cal_en vss  vss nmos_rvt l=20n nfin=1   $ twelve switch gates, static
Ncbp  calb cal_en vdd  vdd pmos_rvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Data switches
* ----------------------------------------------------------------------------
* run mode, ring feedback to the data replica
Nsfpn fbp  calb   dp   vss nmos_rvt l=25n nfin=1   $ one fin, 25n: light fb load, and its lag sets the mid code
Nsfpp fbp  cal_en dp   vdd pmos_rvt l=25n nfin=1
Nsfnn fbn  calb   dn   vss nmos_rvt l=25n nfin=1
Nsfnp fbn  cal_en dn   vdd pmos_rvt l=25n nfin=1

* calibration, reference into the same replica
* The comparator decides later on a slow ring edge than on the sharp
* reference edge. Two short gates in series slow and delay the reference
* until both modes null at nearly the same code, and they track the run
* switch over the corners better than one long gate.
Nsrpn0 refp cal_en srp  vss nmos_rvt l=26n nfin=1   $ two in series, 26n: sets the calibration null on the run null
Nsrpn1 srp  cal_en dp   vss nmos_rvt l=26n nfin=1
Nsrpp0 refp calb   srp  vdd pmos_rvt l=26n nfin=1
Nsrpp1 srp  calb   dp   vdd pmos_rvt l=26n nfin=1
Nsrnn0 refn cal_en srn  vss nmos_rvt l=26n nfin=1
Nsrnn1 srn  cal_en dn   vss nmos_rvt l=26n nfin=1
Nsrnp0 refn calb   srn  vdd pmos_rvt l=26n nfin=1
Nsrnp1 srn  calb   dn   vdd pmos_rvt l=26n nfin=1

* calibration, ring feedback parked on the dummy
Nsdpn fbp  cal_en yp   vss nmos_rvt l=25n nfin=1   $ copy of the run switch for an equal fb load
Nsdpp fbp  calb   yp   vdd pmos_rvt l=25n nfin=1
Nsdnn fbn  cal_en yn   vss nmos_rvt l=25n nfin=1
Nsdnp fbn  calb   yn   vdd pmos_rvt l=25n nfin=1

* ----------------------------------------------------------------------------
* Replicas of the mux paths
* ----------------------------------------------------------------------------
Xdat  dp   dn   refp refn vss  vdd  dap dan vdd vss inj_mux

* dummy behind the parking switch, loaded like the comparator inputs
Xdum  yp   yn   refp refn vss  vdd  yap yan vdd vss inj_mux
Ngdp  vss  yap  vss  vss nmos_lvt l=20n nfin=2     $ half the pair: its source follows the gate in reset
Ngdn  vss  yan  vss  vss nmos_lvt l=20n nfin=2

* The dummy floats in run mode and stops the operating point, so it is
* parked at vss through a copy of the calibration switch, which also gives
* it the off switch that the data node carries.
Nhpn0 vss  calb   hp   vss nmos_rvt l=26n nfin=1   $ copy of the calibration switch
Nhpn1 hp   calb   yp   vss nmos_rvt l=26n nfin=1
Nhpp0 vss  cal_en hp   vdd pmos_rvt l=26n nfin=1
Nhpp1 hp   cal_en yp   vdd pmos_rvt l=26n nfin=1
Nhnn0 vss  calb   hn   vss nmos_rvt l=26n nfin=1
Nhnn1 hn   calb   yn   vss nmos_rvt l=26n nfin=1
Nhnp0 vss  cal_en hn   vdd pmos_rvt l=26n nfin=1
Nhnp1 hn   cal_en yn   vdd pmos_rvt l=26n nfin=1

* ----------------------------------------------------------------------------
* Clock leg
* ----------------------------------------------------------------------------
* The clock has a private split of refp and refn, so the trim bank loads
* neither reference line and both carry the same inverter. It is split from
* refp and not taken from refc, so that it also moves when the open window
* loads refp and delays the injected edge, which calibration never sees
* because it runs with the window closed.
Nkp1  kpb  refp vdd  vdd pmos_slvt l=20n nfin=12   $ slvt and wide: the leg's delay must fit the trim range
Nkn1  kpb  refp vss  vss nmos_slvt l=20n nfin=12
Nkp2  kp   kpb  vdd  vdd pmos_slvt l=20n nfin=16   $ a larger driver loads kpb and comes later
Nkn2  kp   kpb  vss  vss nmos_slvt l=20n nfin=16
Nkp3  knb  refn vdd  vdd pmos_slvt l=20n nfin=12   $ copy of the refp leg
Nkn3  knb  refn vss  vss nmos_slvt l=20n nfin=12
Nkp4  kn   knb  vdd  vdd pmos_slvt l=20n nfin=16
Nkn4  kn   knb  vss  vss nmos_slvt l=20n nfin=16
Xclk  vss  vdd  kp   kn   vdd  vss  ckp ckn vdd vss inj_mux

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------
* The replica output clocks the comparator with no buffer, because every
* buffer stage would add to the aperture that the trim must cancel.
* Trim devices are pmos gates on the clock with the trim bit on source and
* drain. A high bit keeps the channel on over the lower part of the rising
* edge, where the tail turns on, and a low bit leaves only the overlap.
Nt0   trim0 ckp trim0 vdd pmos_lvt l=20n nfin=3    $ lvt: a step of 0.2 ps for less overlap at code 0
Nt1   trim1 ckp trim1 vdd pmos_lvt l=20n nfin=6
Nt2   trim2 ckp trim2 vdd pmos_lvt l=20n nfin=12
Nt3   trim3 ckp trim3 vdd pmos_lvt l=20n nfin=24
Nt4   trim4 ckp trim4 vdd pmos_lvt l=20n nfin=48

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------
Ntl   tail ckp  vss  vss nmos_rvt l=20n nfin=4     $ light clock load, aperture still a few ps
Nin1  xp   dap  tail vss nmos_lvt l=20n nfin=4     $ lvt for overdrive at mid-rail inputs
Nin2  xn   dan  tail vss nmos_lvt l=20n nfin=4
Nxn1  sp   sn   xp   vss nmos_rvt l=20n nfin=2     $ half the input pair keeps regeneration fast
Nxn2  sn   sp   xn   vss nmos_rvt l=20n nfin=2
Nxp1  sp   sn   vdd  vdd pmos_rvt l=20n nfin=2
Nxp2  sn   sp   vdd  vdd pmos_rvt l=20n nfin=2
Nrs1  sp   ckp  vdd  vdd pmos_rvt l=20n nfin=1     $ 2 ns of reset, so minimum size
Nrs2  sn   ckp  vdd  vdd pmos_rvt l=20n nfin=1
Nrs3  xp   ckp  vdd  vdd pmos_rvt l=20n nfin=1
Nrs4  xn   ckp  vdd  vdd pmos_rvt l=20n nfin=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* sp falls when the replica of fbp is high at the decision, so sp sets early.
Nla1  early sp   mla  vss nmos_rvt l=20n nfin=2     $ stacked pair sized against the pmos
Nla2  mla   late vss  vss nmos_rvt l=20n nfin=2
Npa1  early sp   vdd  vdd pmos_rvt l=20n nfin=1     $ pump and logic inputs are small
Npa2  early late vdd  vdd pmos_rvt l=20n nfin=1
Nlb1  late  sn   mlb  vss nmos_rvt l=20n nfin=2
Nlb2  mlb   early vss vss nmos_rvt l=20n nfin=2
Npb1  late  sn   vdd  vdd pmos_rvt l=20n nfin=1
Npb2  late  early vdd vdd pmos_rvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw1  calb vss {cwire}
Cw2  dp   vss {cwire}
Cw3  dn   vss {cwire}
Cw4  yp   vss {cwire}
Cw5  yn   vss {cwire}
Cw6  dap  vss {cwire}
Cw7  dan  vss {cwire}
Cw8  yap  vss {cwire}
Cw9  yan  vss {cwire}
Cw10 ckp  vss {cwire}
Cw11 ckn  vss {cwire}
Cw12 tail vss {cwire}
Cw13 xp   vss {cwire}
Cw14 xn   vss {cwire}
Cw15 sp   vss {cwire}
Cw16 sn   vss {cwire}
Cw17 mla  vss {cwire}
Cw18 mlb  vss {cwire}
Cw19 srp  vss {cwire}
Cw20 srn  vss {cwire}
Cw21 hp   vss {cwire}
Cw22 hn   vss {cwire}
Cw23 kpb  vss {cwire}
Cw24 kp   vss {cwire}
Cw25 knb  vss {cwire}
Cw26 kn   vss {cwire}
.ends pd
