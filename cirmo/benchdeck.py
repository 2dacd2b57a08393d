# ----------------------------------------------------------------------------
# benchdeck.py : control drivers and the ring deck of the benches
# ----------------------------------------------------------------------------
from cirmo import loopdeck, spice

CODE_BITS = 5
EN_RISE   = 150e-12
EN_EDGE   = 18e-12

# ----------------------------------------------------------------------------
# Control drivers
# ----------------------------------------------------------------------------

# A control reaches its block through 1 kOhm and two inverters, as from the
# logic. The text holds single braces, so it is joined to a deck rather than
# passed through str.format.
DRIVERS = """
.subckt bench_inv a y vdd vss
Nn  y a vss vss nmos_rvt l=20n nfin=2
Np  y a vdd vdd pmos_rvt l=20n nfin=2
.ends bench_inv

.subckt bench_drive src out vdd vss
Rs  src in {1k*rscale}
Xa  in  mid vdd vss bench_inv
Xb  mid out vdd vss bench_inv
Cw1 in  vss {cwire}
Cw2 mid vss {cwire}
.ends bench_drive
"""

# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

# Stage 2 carries an inj_mux in place of the detector's feedback replica.
# No .ic and no operating point: uic starts every node at zero, and the
# supplies and ring_en then ramp, so each run starts the ring from power-up.
RING = """
* supplies, ramped from zero
Vdd   vdd  0 pwl(0 0 100p {{vdd}})
{ring_supply}
Vss   vss  0 0

* static controls
Vhi   hi    0 pwl(0 0 100p {{vdd}})
Ven   ensrc 0 pwl(0 0 {en_start} 0 {en_end} {{vdd}})
Xden  ensrc ring_en vdd vss bench_drive
Xdrp  vss   refp    vdd vss bench_drive
Xdrn  hi    refn    vdd vss bench_drive
Xdsl  vss   sel     vdd vss bench_drive
Xdsb  hi    selb    vdd vss bench_drive
{code_lines}

* fine input
Vfine vfsrc 0 {vfine}
Rfine vfsrc vfine {{10k*rscale}}

* device under test
Xbias vfine ring_en vbn vfn vbp vdd vss bias
Xring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 {ring_node} vss ring
Xpd   n2 p2 refp refn vss vdd pdp pdn vdd vss inj_mux
Xtap  p1 n1 p2 n2 tpa tpb vdd vss sel_gen_tap

* outputs
Xbi   p1 i  vdd vss out_buf
Xbib  n1 ib vdd vss out_buf
Xbq   p2 q  vdd vss out_buf
Xbqb  n2 qb vdd vss out_buf
Cli   i  vss {{10f*cscale}}
Clib  ib vss {{10f*cscale}}
Clq   q  vss {{10f*cscale}}
Clqb  qb vss {{10f*cscale}}

Cw1  refp vss {{cwire}}
Cw2  refn vss {{cwire}}
Cw3  sel  vss {{cwire}}
Cw4  selb vss {{cwire}}
Cw5  vbn  vss {{cwire}}
Cw6  vfn  vss {{cwire}}
Cw7  vbp  vss {{cwire}}
Cw8  p1   vss {{cwire}}
Cw9  n1   vss {{cwire}}
Cw10 p2   vss {{cwire}}
Cw11 n2   vss {{cwire}}
Cw12 pdp  vss {{cwire}}
Cw13 pdn  vss {{cwire}}
Cw14 tpa  vss {{cwire}}
Cw15 tpb  vss {{cwire}}

{options}
.tran {step} {stop} 0 {step} uic
"""


def static_code(code):
    """Band code bits held through 1 kOhm each."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} out of range")
    return [f"Rcb{bit} {'hi' if code >> bit & 1 else 'vss'} cb{bit} {{1k*rscale}}"
            for bit in range(CODE_BITS)]


def ring(code_lines, vfine, step, stop, own_supply=False, trap=False):
    """Ring, bias, output buffers, the detector's dummy mux and the select taps, from power-up.

    code_lines drive cb0 to cb4. With own_supply the ring alone runs from vdr
    through Vring, so its current is read apart from the bias, buffers and
    drivers. With trap the method is named, and a run that stops on its time
    step is run again with gear.
    """
    assembly = loopdeck.strip_includes((spice.ROOT / "core" / "ring.sp").read_text())
    body = RING.format(ring_supply="Vring vdr  0 pwl(0 0 100p {vdd})" if own_supply else "",
                       ring_node="vdr" if own_supply else "vdd",
                       en_start=f"{EN_RISE:.4g}", en_end=f"{EN_RISE + EN_EDGE:.4g}",
                       code_lines="\n".join(code_lines), vfine=f"{vfine:.5f}",
                       options=".options method=trap" if trap else "",
                       step=f"{step:.3g}", stop=f"{stop:.6g}")
    return assembly + "\n" + DRIVERS + body
