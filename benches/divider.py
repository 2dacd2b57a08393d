# ----------------------------------------------------------------------------
# divider.py : highest input of the divide-by-16 and the prescaler
# ----------------------------------------------------------------------------
import sys

import numpy as np

from cirmo import divider_measure, spice

STEP_GHZ = 0.2
START_GHZ = 2.8
LAST_GHZ = 20.0
SETTLE_CLOCKS = 8
COUNTED_PERIODS = 3
RELEASE = 0.2e-9
STEPS_PER_PERIOD = 60
CHARGE_TOL = 1e-16
SAVED = ["v(q)", "v(i)", "v(d3)", "v(pre_clk)"]

# out_buf-like drive and the loads of the core
BENCH_CELLS = """
.subckt bench_buf in out vdd vss
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in  vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=6
Nn2 out mid vss vss nmos_rvt l=20n nfin=6
Cw1 mid vss {cwire}
.ends bench_buf
"""


def body(corner, frequency):
    period = 1 / frequency
    edge = 15e-12
    high = period / 2 - edge
    settle = SETTLE_CLOCKS * period

    # The count starts half a divide-by-16 period after the release, past the
    # first output edge of both dividers, and the run holds one output period
    # more than it counts, so it sees every counted edge at any phase.
    stop = RELEASE + settle + (COUNTED_PERIODS + 1) * 16 * period
    vdd = corner.vdd
    lines = [BENCH_CELLS,
             f"Vdd vdd 0 {vdd}",
             "",
             "* differential ring phase, 15 ps edges behind 100 ohm and a buffer",
             f"Vckp srcp 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})",
             f"Vckn srcn 0 pulse({vdd} 0 0 {edge} {edge} {high} {period})",
             "Rckp srcp inp 100",
             "Rckn srcn inn 100",
             "Xbq  inp q  vdd 0 bench_buf",
             "Xbqb inn qb vdd 0 bench_buf",
             "Xbi  inp i  vdd 0 bench_buf",
             "Xbib inn ib vdd 0 bench_buf",
             "",
             "* resets released together",
             f"Vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 20e-12} {vdd})",
             "Rrst rst_src rst_in 100",
             "Xbrst rst_in rstb vdd 0 bench_buf",
             "",
             "* dividers, the select generator as the decode load",
             "Xdiv q qb rstb d0 d1 d2 d3 vdd 0 div16",
             "Xsel d0 d1 d2 d3 q qb i ib q qb 0 vdd vdd sel selb miss nc vdd 0 sel_gen",
             "Xpre i rstb pre_clk vdd 0 prescaler",
             "Xmux 0 vdd 0 vdd sel selb outp outn vdd 0 inj_mux",
             "Coutp outp 0 1f",
             "Coutn outn 0 1f",
             "Cnc nc 0 {cwire}",
             "Cib ib 0 2f",
             "Cpre pre_clk 0 2f",
             "",
             "",
             "* The transient starts without an operating point, because at -40 C the",
             "* off stacks of the TSPC stages leave floating nodes that the OSDI models",
             "* cannot solve. The dividers are held in reset while it settles.",
             "* The default chgtol of 10 fC never shortens a step in this deck, and a",
             "* fixed step above 3 ps stopped at ff on the clock input. With 0.1 fC the",
             "* truncation error shortens the steps at the edges.",
             ".options method=trap",
             f".options chgtol={CHARGE_TOL:.3g}",
             f".tran 0.2p {stop} 0 {period / STEPS_PER_PERIOD} uic"]
    return "\n".join(lines), stop, settle


def divides(data, clock, output, ratio, start, vdd):
    return divider_measure.exact_division(data["time"], data[clock], data[output], ratio,
                                          start, vdd, COUNTED_PERIODS)


def passed(known, name):
    return {index: results[name] for index, results in known.items()}


def job(corner, ghz):
    text, stop, _ = body(corner, ghz * 1e9)
    return (corner, f"f{ghz:.1f}", text, stop, SAVED)


def main():
    corner = spice.corner_from_env()
    grid = np.round(np.arange(START_GHZ, LAST_GHZ + STEP_GHZ / 2, STEP_GHZ), 1)
    names = ("div16", "prescaler")
    known = {}

    # The grid is searched by bisection between passing and failing points, so
    # a pass must hold at every lower point simulated, the range ends included.
    wanted = sorted({0, int(np.argmin(abs(grid - 2.8))), int(np.argmin(abs(grid - 4.4))),
                     grid.size - 1})
    while wanted:
        runs = spice.run_many([job(corner, grid[index]) for index in wanted])
        for index, run in zip(wanted, runs):
            period = 1 / (grid[index] * 1e9)
            start = RELEASE + SETTLE_CLOCKS * period
            known[index] = {
                "div16": divides(run.data, "v(q)", "v(d3)", 16, start, corner.vdd),
                "prescaler": divides(run.data, "v(i)", "v(pre_clk)", 8, start, corner.vdd)}
            print(f"note: {grid[index]:.1f} GHz div16 {known[index]['div16']} "
                  f"prescaler {known[index]['prescaler']}", flush=True)
        wanted = {divider_measure.next_point(passed(known, name)) for name in names}
        wanted = sorted(wanted - {None})

    highest = {}
    for name in names:
        low, high = divider_measure.bracket(passed(known, name))
        if low is None:
            raise spice.SimulationError(f"{name} failed at {grid[0]:.1f} GHz, the first point")
        if high is None:
            print(f"note: {name} still divides at {grid[-1]:.1f} GHz, the end of the sweep")
        highest[name] = float(grid[low])

    spice.report({"fmax_div16_ghz": highest["div16"],
                  "fmax_prescaler_ghz": highest["prescaler"],
                  "fmax_ghz": divider_measure.common_fmax(highest)})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
