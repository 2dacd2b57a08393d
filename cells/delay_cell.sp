* ----------------------------------------------------------------------------
* delay_cell.sp : starved pseudo-differential ring stage
* ----------------------------------------------------------------------------

.subckt delay_cell inp inn outp outn cb0 cb1 cb2 cb3 cb4 vbn vfn vdd vss

* ============================================================================
* Starved inverters
* ============================================================================
* Each input drives the opposite output, so outp follows inp and the stage is
* non-inverting for the differential signal.
Nip   outn inp  vdd  vdd pmos_rvt l=40n nfin=12  $ unstarved pull-up, weaker than the latch
Nin   outn inp  tail vss nmos_rvt l=20n nfin=24  $ strong, so that the tail sets the fall
Njp   outp inn  vdd  vdd pmos_rvt l=40n nfin=12  $ as Nip
Njn   outp inn  tail vss nmos_rvt l=20n nfin=24  $ as Nin

* ============================================================================
* Cross-coupled latch
* ============================================================================
Nlap  outn outp vdd  vdd pmos_rvt l=40n nfin=16  $ stronger than the inverter pull-up, against a common-mode lock
Nlan  outn outp tail vss nmos_rvt l=20n nfin=16  $ 2/3 of the inverter pull-down, shares the tail
Nlbp  outp outn vdd  vdd pmos_rvt l=40n nfin=16  $ as Nlap
Nlbn  outp outn tail vss nmos_rvt l=20n nfin=16  $ as Nlan

* ============================================================================
* Load
* ============================================================================
* MOS capacitors set the node charge, so frequency follows the tail current
* and not the pull-up strength. An nmos and a pmos side by side keep the load
* flat over the swing.
Ncpn  vss  outp vss  vss nmos_rvt l=80n nfin=7   $ puts the top band above 4.4 GHz at ss, about 85 MHz a fin there
Ncpp  vdd  outp vdd  vdd pmos_rvt l=80n nfin=7   $ as Ncpn
Ncnn  vss  outn vss  vss nmos_rvt l=80n nfin=7   $ as Ncpn
Ncnp  vdd  outn vdd  vdd pmos_rvt l=80n nfin=7   $ as Ncpn

* ============================================================================
* Tail
* ============================================================================
Nbase tail vbn vss  vss nmos_rvt l=160n nfin=10   $ ten units, puts code 0 below 2.8 GHz at ff
Nfine tail vfn vss  vss nmos_rvt l=160n nfin=4    $ 1:1 with the bias diode, about five units of span

* coarse bank
* Every unit is its own instance, so the bits match by count and each draws
* its own offset. The switch sits on the drain side, one per bit.
Ns0   tail cb0 t0   vss nmos_lvt l=20n nfin=2    $ lvt for a low drop at full gate drive
Ns1   tail cb1 t1   vss nmos_lvt l=20n nfin=2    $ fins follow the bit weight, same drop on every bit
Ns2   tail cb2 t2   vss nmos_lvt l=20n nfin=4
Ns3   tail cb3 t3   vss nmos_lvt l=20n nfin=8
Ns4   tail cb4 t4   vss nmos_lvt l=20n nfin=16

Nu0   t0  vbn vss  vss nmos_rvt l=160n nfin=1     $ unit, 160 nm for overdrive at 1.8 uA
Nu1a  t1  vbn vss  vss nmos_rvt l=160n nfin=1
Nu1b  t1  vbn vss  vss nmos_rvt l=160n nfin=1
Nu2a  t2  vbn vss  vss nmos_rvt l=160n nfin=1
Nu2b  t2  vbn vss  vss nmos_rvt l=160n nfin=1
Nu2c  t2  vbn vss  vss nmos_rvt l=160n nfin=1
Nu2d  t2  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3a  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3b  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3c  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3d  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3e  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3f  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3g  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu3h  t3  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4a  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4b  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4c  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4d  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4e  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4f  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4g  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4h  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4i  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4j  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4k  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4l  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4m  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4n  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4o  t4  vbn vss  vss nmos_rvt l=160n nfin=1
Nu4p  t4  vbn vss  vss nmos_rvt l=160n nfin=1

* ============================================================================
* Wire load
* ============================================================================
Cw1   tail vss {cwire}
Cw2   t0   vss {cwire}
Cw3   t1   vss {cwire}
Cw4   t2   vss {cwire}
Cw5   t3   vss {cwire}
Cw6   t4   vss {cwire}

.ends delay_cell
