* ----------------------------------------------------------------------------
* lpf.sp : loop filter stand-in, ideal R and C
* ----------------------------------------------------------------------------
* R1 as in the transistor-level filter. C1 and C2 keep the filter's first
* values (1 pF and 0.1 pF), on which the stand-in pump was sized, where the
* cell now holds 2.2 pF and 0.22 pF.

.subckt lpf vfine vss
R1    vfine mid {500*rscale}
C1    mid   vss {1p*cscale}
C2    vfine vss {0.1p*cscale}
.ends lpf
