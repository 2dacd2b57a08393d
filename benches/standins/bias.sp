* ----------------------------------------------------------------------------
* bias.sp : behavioural stand-in of the current-mirror bias
* ----------------------------------------------------------------------------
* The gate voltages come from diode devices of the transistor bias, fed by
* ideal currents fitted to it at tt, so a transistor delay_cell or cp sees the
* levels of the real mirror.  Ideal followers drive the outputs so that the
* tails cannot kick the bias.

.subckt bias vfine en vbn vfn vbp vdd vss
.param iunit  = 1.84u
.param ipump  = 3.8u

* ============================================================================
* Enable
* ============================================================================
Ben   on  vss V = v(en) > 0.5*v(vdd) ? 1 : 0
Ron   on  vss 1meg

* ============================================================================
* Unit gate voltage
* ============================================================================
Bu    vdd du  I = v(on)*iunit
Nu    du  du  vss vss nmos_rvt l=160n nfin=1
Eu    vbn vss du  vss 1
Ru    du  vss 100meg

* ============================================================================
* Fine gate voltage
* ============================================================================
* quadratic fit of the transistor V-to-I, per fine unit
Bf    vdd df  I = v(on)*max(0.05u, 1.00u + 7.69u*(v(vfine) - 0.2) - 2.20u*(v(vfine) - 0.2)**2)
Nf    df  df  vss vss nmos_rvt l=160n nfin=1
Ef    vfn vss df  vss 1
Rf    df  vss 100meg

* ============================================================================
* Pump bias
* ============================================================================
Bp    dp  vss I = v(on)*ipump
Np    dp  dp  vdd vdd pmos_lvt l=80n nfin=2
Ep    vbp vss dp  vss 1
Rp    dp  vdd 100meg

.ends bias
