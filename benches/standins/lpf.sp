* ----------------------------------------------------------------------------
* lpf.sp : loop filter stand-in, ideal R and C
* ----------------------------------------------------------------------------
* Same values as the transistor-level filter, which is itself ideal R and C.

.subckt lpf vfine vss
R1    vfine mid {500*rscale}
C1    mid   vss {1p*cscale}
C2    vfine vss {0.1p*cscale}
.ends lpf
