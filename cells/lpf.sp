* ----------------------------------------------------------------------------
* lpf.sp : passive loop filter on the fine input
* ----------------------------------------------------------------------------

* Injection clears the ring's phase every reference cycle, so the loop is first
* order and needs no stabilising zero. R is kept small because the pump current
* through it only adds a frequency kick during each packet, which shows as ripple.
.subckt lpf vfine vss
R1 vfine mid  {500*rscale}
C1 mid   vss  {2.2p*cscale}
C2 vfine vss  {0.22p*cscale}
Cw1 mid  vss  {cwire}
.ends lpf
