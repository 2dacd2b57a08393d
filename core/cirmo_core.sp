* ----------------------------------------------------------------------------
* cirmo_core.sp : analog core of CIRMO, every block in transistors
* ----------------------------------------------------------------------------
.include ring.sp
.include ../cells/ref_buf.sp
.include ../cells/bias.sp
.include ../cells/out_buf.sp
.include ../cells/div16.sp
.include ../cells/sel_gen.sp
.include ../cells/pd.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/prescaler.sp

.subckt cirmo_core ref_in
+ cb0 cb1 cb2 cb3 cb4 trim0 trim1 trim2 trim3 trim4
+ ring_en inj_en align cp_en boost fup fdn vf_preset cal_en pre_rstb
+ i ib q qb pre_clk ref_clk early late miss vfine vdd vss

* reference
Xref  ref_in refp refn ref_clk vdd vss ref_buf

* bias and fine input
Xbias vfine ring_en vbn vfn vbp vdd vss bias

* ring and output buffers
Xring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 vdd vss ring
Xbi   p1 i  vdd vss out_buf
Xbib  n1 ib vdd vss out_buf
Xbq   p2 q  vdd vss out_buf
Xbqb  n2 qb vdd vss out_buf

* injection timing
Xdiv  q qb divrstb d0 d1 d2 d3 vdd vss div16
Xsel  d0 d1 d2 d3 q qb p1 n1 p2 n2 ref_clk inj_en align sel selb miss divrstb vdd vss
+     sel_gen

* detector, pump and filter
Xpd   ref_clk refp refn n2 p2 cal_en trim0 trim1 trim2 trim3 trim4 early late vdd vss pd
Xcp   early late ref_clk cp_en boost fup fdn vf_preset vfine vbp vbn vdd vss cp
Xlpf  vfine vss lpf

* frequency monitor
Xpre  i pre_rstb pre_clk vdd vss prescaler

Cw1  refp    vss {cwire}
Cw2  refn    vss {cwire}
Cw3  vbn     vss {cwire}
Cw4  vfn     vss {cwire}
Cw5  vbp     vss {cwire}
Cw6  sel     vss {cwire}
Cw7  selb    vss {cwire}
Cw8  p1      vss {cwire}
Cw9  n1      vss {cwire}
Cw10 p2      vss {cwire}
Cw11 n2      vss {cwire}
Cw12 divrstb vss {cwire}
Cw13 d0      vss {cwire}
Cw14 d1      vss {cwire}
Cw15 d2      vss {cwire}
Cw16 d3      vss {cwire}
.ends cirmo_core
