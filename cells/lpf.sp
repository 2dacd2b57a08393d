* ----------------------------------------------------------------------------
* lpf.sp : passive loop filter on the fine input
* ----------------------------------------------------------------------------

* Injection clears the ring's phase every reference cycle, so the loop is first
* order and needs no stabilising zero. R is kept small because the pump current
* through it only adds a frequency kick during each packet, which shows as ripple.
.subckt lpf vfine vss
R1 vfine mid  {500*rscale}    $ I*R kick of an acquisition packet stays near a millivolt
C1 mid   vss  {2.2p*cscale}   $ about 0.05 ps of edge error per tracking packet at tt
C2 vfine vss  {0.22p*cscale}  $ a tenth of C1, smooths the kick
Cw1 mid  vss  {cwire}
.ends lpf
