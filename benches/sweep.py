# ----------------------------------------------------------------------------
# sweep.py : full injection grid at 175 and 275 MHz
# ----------------------------------------------------------------------------
import os
import sys

from cirmo import injection, loopdeck, spice, sweep

REF_FREQUENCIES = (175e6, 275e6)
CALIBRATE_AT    = 250e6


def corner():
    """The corner that signoff hands over, or a local one named by SWEEP_CORNER."""
    if os.environ.get("SIGNOFF_CORNER"):
        return spice.corner_from_env()
    name = os.environ.get("SWEEP_CORNER", "tt")
    if name not in loopdeck.LOCAL_CORNERS:
        raise ValueError(f"corner {name!r} is not one of {', '.join(loopdeck.LOCAL_CORNERS)}")
    return loopdeck.local_corner(name, spice.ROOT / "build" / "sweep" / name)


def floor(here, runs, ready):
    """The numerical floor of the 250 MHz run with the window held closed."""
    item = sweep.Frequency(runs, here, CALIBRATE_AT, ready.tunes[CALIBRATE_AT],
                           ready.biases[CALIBRATE_AT], ready.trim, True)
    runs.each([("closed", item.closed)])
    if item.place is not None:
        runs.each([("floor", item.floor)])


def main():
    here = corner()
    runs = sweep.Runs(here, "sweep")
    begin = sweep.child_cpu()
    ready = sweep.prepare(runs, here, (CALIBRATE_AT, *REF_FREQUENCIES), CALIBRATE_AT)
    if os.environ.get("SWEEP_FLOOR"):
        floor(here, runs, ready)
        spice.report({"bench_cpu_s": sweep.child_cpu() - begin})
        if runs.failures:
            raise spice.SimulationError(f"{len(runs.failures)} failures, the first: "
                                        f"{runs.failures[0]}")
        return
    items = [sweep.Frequency(runs, here, f, ready.tunes[f], ready.biases[f], ready.trim, True)
             for f in REF_FREQUENCIES if f in ready.biases]
    runs.each([(f"closed {item.label}", item.closed) for item in items])
    results = runs.each([(f"transfer {item.label}", item.transfer)
                         for item in items if item.place is not None])
    slopes = [result.slope for result in results if result is not None]
    if len(slopes) == len(REF_FREQUENCIES) and None not in slopes:
        spice.report({"transfer_slope": abs(injection.largest_magnitude(slopes))})
    spice.report({"bench_cpu_s": sweep.child_cpu() - begin})
    if runs.failures:
        raise spice.SimulationError(f"{len(runs.failures)} failures, the first: "
                                    f"{runs.failures[0]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
