# ----------------------------------------------------------------------------
# loop_standin.py : closed loop on behavioural stand-ins at tt
# ----------------------------------------------------------------------------
import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cirmo import loopdeck, measure, spice
from cirmo.loopdeck import BLOCKS, REF_PERIOD, Setting

TARGET_HZ = 16 / REF_PERIOD
RUNS = Path(tempfile.gettempdir()) / "cirmo_loop_standin"
OPTIONS = [".options gmin=1e-10 itl1=500"]


# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

def options():
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_standin")
    parser.add_argument("--transistor", default="",
                        help="comma-separated blocks taken from cells/ instead of their stand-ins")
    parser.add_argument("--corner", default="tt", choices=sorted(loopdeck.LOCAL_CORNERS))
    parser.add_argument("--coarse", type=int, default=16)
    parser.add_argument("--search-band", action="store_true",
                        help="pick the coarse code at mid fine by successive approximation")
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--refs", type=int, default=40)
    parser.add_argument("--align-refs", type=int, default=2)
    parser.add_argument("--boost-refs", type=int, default=None,
                        help="reference cycles in the acquisition gear, default all")
    parser.add_argument("--start-error", type=float, default=18.0,
                        help="edge error at the start, ps, positive for a fast ring")
    parser.add_argument("--vlock", type=float, default=None,
                        help="fine input at 4.0 GHz, skips the open-loop search")
    parser.add_argument("--gain", type=float, default=None,
                        help="fine gain in Hz/V, needed with --vlock")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    transistor = [name for name in arguments.transistor.split(",") if name]
    unknown = sorted(set(transistor) - set(BLOCKS))
    if unknown:
        parser.error("not a block of the core: " + ", ".join(unknown))
    if (arguments.vlock is None) != (arguments.gain is None):
        parser.error("--vlock and --gain go together")
    return arguments, transistor


def rising_edges(data, plus, minus):
    return measure.crossings(data["time"], data[plus] - data[minus], 0.0, "rising")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(corner, name, body, stop, save):
    """One run, retried once for each of two known numerical stops.

    The operating point of a deck that mixes B-sources with transistor latches
    (pd, prescaler) can fail outright, so that retry skips it with uic and
    relies on the .ic lines of the ring and the filter.  Under the trapezoidal
    rule a mixed deck can also stop with a time step of 1e-24 s at the first
    injection, so that retry uses gear.  Each retry is printed with the run.
    """
    for _ in range(2):
        try:
            return spice.run(corner, name, body, tstop=stop, save=save)
        except spice.SimulationError as error:
            log = Path(corner.folder) / name / "run.log"
            text = (str(error) + (log.read_text() if log.is_file() else "")).lower()
            if "operating point could not" in text and " uic" not in body:
                lines = [line + " uic" if line.startswith(".tran") else line
                         for line in body.splitlines()]
                body, name = "\n".join(lines), name + "_uic"
                print(f"{name}: no operating point, rerun from a zero state", flush=True)
            elif "timestep too small" in text and "method=trap" in body:
                body, name = body.replace("method=trap", "method=gear"), name + "_gear"
                print(f"{name}: time step too small under trap, rerun with gear", flush=True)
            else:
                raise
    return spice.run(corner, name, body, tstop=stop, save=save)


def run_jobs(jobs):
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop_job(corner, coarse, vfine, tag):
    setting = Setting(coarse=coarse, inj_en=0, cp_en=0, boost=0, vfine_start=vfine,
                      vfine_forced=vfine, refs=1, align_refs=0, extra=OPTIONS)
    body, stop = loopdeck.bench_body(corner, setting)
    return (corner, f"open_{tag}", body, stop, ["v(i)", "v(ib)"]), stop


def free_frequency(run, stop, tag):
    edges = rising_edges(run.data, "v(i)", "v(ib)")
    edges = edges[edges > stop / 3]
    if edges.size < 6:
        raise spice.SimulationError(f"open loop {tag}: the ring did not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_for_target(corner):
    """Successive approximation on the code at mid fine, then the nearer neighbour."""
    code, frequencies = 0, {}

    def measure_code(trial):
        job, stop = open_loop_job(corner, trial, 0.35, f"c{trial}")
        frequencies[trial] = free_frequency(run_deck(*job), stop, job[1])
        print(f"open loop: code {trial}, {frequencies[trial] / 1e9:.5f} GHz", flush=True)

    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        measure_code(trial)
        if frequencies[trial] <= TARGET_HZ:
            code = trial
    if code not in frequencies:
        measure_code(code)
    neighbour = code + 1 if frequencies[code] < TARGET_HZ else code - 1
    if 0 <= neighbour < 32:
        if neighbour not in frequencies:
            measure_code(neighbour)
        if abs(frequencies[neighbour] - TARGET_HZ) < abs(frequencies[code] - TARGET_HZ):
            code = neighbour
    return code


def fine_for_lock(corner, coarse):
    """Two open-loop points around mid fine, then one secant step checked by a third."""
    points = []
    jobs = [open_loop_job(corner, coarse, vfine, f"v{vfine:.3f}") for vfine in (0.30, 0.40)]
    runs = run_jobs([job for job, _ in jobs])
    for vfine, run, (job, stop) in zip((0.30, 0.40), runs, jobs):
        points.append((vfine, free_frequency(run, stop, job[1])))
        print(f"open loop: vfine {vfine:.4f} V, {points[-1][1] / 1e9:.5f} GHz", flush=True)
    (v0, f0), (v1, f1) = points
    gain = (f1 - f0) / (v1 - v0)
    if gain <= 0:
        raise spice.SimulationError(f"fine gain {gain:.4g} Hz/V is not positive")
    guess = v1 + (TARGET_HZ - f1) / gain
    job, stop = open_loop_job(corner, coarse, guess, "lock")
    check = free_frequency(run_deck(*job), stop, "lock")
    vlock = guess + (TARGET_HZ - check) / gain
    print(f"open loop: vfine {guess:.4f} V, {check / 1e9:.5f} GHz", flush=True)
    if not 0.20 <= vlock <= 0.50:
        raise spice.SimulationError(f"4.0 GHz needs vfine {vlock:.3f} V, outside the fine span")
    return vlock, gain


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(corner, arguments, vlock, gain):
    # e_k = T_ref - 16 T_ring, so an edge error E needs a ring period off by E/16
    offset = arguments.start_error * 1e-12 / REF_PERIOD * TARGET_HZ / gain
    setting = Setting(coarse=arguments.coarse, trim=arguments.trim, refs=arguments.refs,
                      align_refs=arguments.align_refs, boost_refs=arguments.boost_refs,
                      vfine_start=vlock + offset,
                      extra=OPTIONS + [f".ic v(xcore.xlpf.mid)={vlock + offset}"])
    body, stop = loopdeck.bench_body(corner, setting)
    saved = loopdeck.SAVED + ["v(late)", "v(xcore.sel)", "v(xcore.divrstb)", "v(xcore.n2)",
                              "v(xcore.p2)", "v(xcore.refp)", "v(xcore.refn)"]
    wall = time.time()
    run = run_deck(corner, "loop", body, stop, saved)
    return run, stop, vlock + offset, time.time() - wall


def edge_errors(run, vdd):
    # gear can write a time point twice at a breakpoint, and the edge
    # measurements need a strictly increasing time
    t, keep = np.unique(run.data["time"], return_index=True)
    data = {name: values[keep] for name, values in run.data.items()}
    i_edges = rising_edges(data, "v(i)", "v(ib)")
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, "rising")
    ref_falls = measure.crossings(t, data["v(ref_in)"], vdd / 2, "falling")
    found = measure.injected_errors(i_edges, ref_edges)
    refs = found.refs[found.refs < ref_edges.size - 1]
    errors = found.errors[:refs.size]
    periods = measure.periods_per_reference(i_edges, ref_edges)[refs]

    # miss is valid from the falling reference edge
    falls = np.array([ref_falls[ref_falls > ref_edges[k]][0] for k in refs])
    misses = (np.interp(falls + REF_PERIOD / 4, t, data["v(miss)"]) > vdd / 2).astype(float)
    early = (np.interp(falls + REF_PERIOD / 4, t, data["v(early)"]) > vdd / 2).astype(int)
    vfine = np.interp(ref_edges[refs], t, data["v(vfine)"])
    return refs, errors, periods, misses, early, vfine


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    arguments, transistor = options()
    tag = "+".join(transistor) if transistor else "standins"
    folder = Path(arguments.folder) if arguments.folder else RUNS / tag
    corner = loopdeck.local_corner(arguments.corner, folder, transistor=transistor)

    if arguments.search_band:
        arguments.coarse = band_for_target(corner)
    if arguments.vlock is None:
        vlock, gain = fine_for_lock(corner, arguments.coarse)
    else:
        vlock, gain = arguments.vlock, arguments.gain
    run, stop, vstart, wall = closed_loop(corner, arguments, vlock, gain)
    refs, errors, periods, misses, early, vfine = edge_errors(run, corner.vdd)

    print(f"{'ref':>4} {'e_ps':>8} {'periods':>8} {'miss':>5} {'early':>6} {'vfine_mv':>9}")
    for k, e, n, m, d, v in zip(refs, errors, periods, misses, early, vfine):
        print(f"{k:4d} {e * 1e12:8.2f} {n:8d} {int(m):5d} {d:6d} {v * 1e3:9.3f}")

    locked = measure.locked_refs(errors, periods, misses)
    injected = np.flatnonzero(misses == 0)
    if injected.size == 0:
        raise spice.SimulationError("no reference edge landed inside a window")

    # 16 equal decisions in a row is loss of lock, so a loop still slewing
    # through the 10 ps band is not taken for locked
    changes = np.flatnonzero(np.diff(early) != 0)
    streak = early.size if changes.size == 0 else early.size - 1 - changes[-1]
    figures = {
        "locked_refs": locked,
        "equal_decisions_at_end": streak,
        "locked": 1 if locked >= 16 and streak < 16 else 0,
        "first_injected_error_ps": errors[injected[0]] * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "mean_error_last16_ps": errors[-16:].mean() * 1e12,
        "band_code": arguments.coarse,
        "vfine_lock_v": vlock,
        "vfine_start_v": vstart,
        "kvco_mhz_per_v": gain / 1e6,
        "time_points": len(run.data["time"]),
        "loop_wall_s": wall,
    }
    spice.report(figures)
    print(f"blocks as transistors: {', '.join(transistor) if transistor else 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"loop_standin failed: {error}", file=sys.stderr)
        sys.exit(1)
