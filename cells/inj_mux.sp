* ----------------------------------------------------------------------------
* inj_mux.sp : differential 2:1 injection mux
* ----------------------------------------------------------------------------
* Both legs are transmission gates of the same size, so the feedback and the
* reference paths see the same series device and the same load.

.subckt inj_mux fbp fbn refp refn sel selb outp outn vdd vss

* feedback leg, on while sel is low
Nfpn  outp selb fbp  vss nmos_rvt l=20n nfin=8   $ pass resistance well below the cell input load
Nfpp  outp sel  fbp  vdd pmos_rvt l=20n nfin=8   $ equal fins keep rise and fall alike
Nfnn  outn selb fbn  vss nmos_rvt l=20n nfin=8
Nfnp  outn sel  fbn  vdd pmos_rvt l=20n nfin=8

* reference leg, on while sel is high
Nrpn  outp sel  refp vss nmos_rvt l=20n nfin=8   $ copy of the feedback leg for equal paths
Nrpp  outp selb refp vdd pmos_rvt l=20n nfin=8
Nrnn  outn sel  refn vss nmos_rvt l=20n nfin=8
Nrnp  outn selb refn vdd pmos_rvt l=20n nfin=8

.ends inj_mux
