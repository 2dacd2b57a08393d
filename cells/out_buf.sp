* ----------------------------------------------------------------------------
* out_buf.sp : tapered ring-phase output buffer
* ----------------------------------------------------------------------------

.subckt out_buf in out vdd vss

* input stage, kept small to load the ring lightly
Nap   mid in  vdd vdd pmos_rvt l=20n nfin=3    $ about 0.3 fF on the ring node
Nan   mid in  vss vss nmos_rvt l=20n nfin=2

* output stage, taper of about six into 10 fF
Nbp   out mid vdd vdd pmos_rvt l=20n nfin=16
Nbn   out mid vss vss nmos_rvt l=20n nfin=12

Cw1   mid vss {cwire}

.ends out_buf
