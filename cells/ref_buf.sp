* ----------------------------------------------------------------------------
* ref_buf.sp : reference input buffer and complementary split
* ----------------------------------------------------------------------------

.subckt ref_buf ref_in refp refn refc vdd vss

* input stage
Nip1 ina  ref_in vdd vdd pmos_rvt l=20n nfin=2   $ small gate behind the pad resistance
Nin1 ina  ref_in vss vss nmos_rvt l=20n nfin=2
Nip2 ref  ina    vdd vdd pmos_rvt l=20n nfin=6   $ fans out to both legs and the logic clock
Nin2 ref  ina    vss vss nmos_rvt l=20n nfin=6

* ----------------------------------------------------------------------------
* Complementary split for the muxes and the detector
* ----------------------------------------------------------------------------
* The true leg has one inverter more than the false leg and a pass gate
* stands in for it on the false leg, so both outputs switch together.
Nlp1 refpb ref   vdd   vdd pmos_rvt l=20n nfin=3
Nln1 refpb ref   vss   vss nmos_rvt l=20n nfin=3
Ngn1 refnb vdd   ref   vss nmos_rvt l=20n nfin=3   $ pass gate sized like the inverter it replaces
Ngp1 refnb vss   ref   vdd pmos_rvt l=20n nfin=3
Nxap refpb refnb vdd   vdd pmos_rvt l=20n nfin=1   $ weak cross-couple aligns the pair
Nxan refpb refnb vss   vss nmos_rvt l=20n nfin=1
Nxbp refnb refpb vdd   vdd pmos_rvt l=20n nfin=1
Nxbn refnb refpb vss   vss nmos_rvt l=20n nfin=1

* drivers, three mux reference pairs and the detector replica each
Ndp1 refp  refpb vdd   vdd pmos_rvt l=20n nfin=8
Ndn1 refp  refpb vss   vss nmos_rvt l=20n nfin=8
Ndp2 refn  refnb vdd   vdd pmos_rvt l=20n nfin=8
Ndn2 refn  refnb vss   vss nmos_rvt l=20n nfin=8
Nyap refp  refn  vdd   vdd pmos_rvt l=20n nfin=2
Nyan refp  refn  vss   vss nmos_rvt l=20n nfin=2
Nybp refn  refp  vdd   vdd pmos_rvt l=20n nfin=2
Nybn refn  refp  vss   vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------------
* Same depth as the true leg, so refc stays within a few ps of refp.
Ncp1 refcb ref   vdd   vdd pmos_rvt l=20n nfin=2
Ncn1 refcb ref   vss   vss nmos_rvt l=20n nfin=2
Ncp2 refc  refcb vdd   vdd pmos_rvt l=20n nfin=6   $ logic, detector clock, pump and sel_gen
Ncn2 refc  refcb vss   vss nmos_rvt l=20n nfin=6

Cw1  ina   vss {cwire}
Cw2  ref   vss {cwire}
Cw3  refpb vss {cwire}
Cw4  refnb vss {cwire}
Cw5  refcb vss {cwire}
.ends ref_buf
