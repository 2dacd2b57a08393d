# ----------------------------------------------------------------------------
# lock_statistics.py : equal decisions of the locked model, loss-of-lock run
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from cirmo import model, run_lengths, spice
from cirmo.spice import ROOT

CORNERS         = ("tt", "ss", "ff")
REF_FREQUENCIES = (175e6, 250e6, 275e6)
CYCLES          = 1_000_000
SEEDS           = (101, 102)


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def study(corner, ref):
    path = ROOT / "tests" / "cases" / f"model_{corner}.toml"
    if not path.is_file():
        raise ValueError(f"{path} is missing; make model-parameters writes it")
    parameters = model.read(path)
    begin = cpu()
    lengths = [run_lengths.run_lengths(run_lengths.decisions(parameters, ref, CYCLES, seed))
               for seed in SEEDS]
    lengths = np.concatenate(lengths)
    tail = run_lengths.supported_tail(lengths, CYCLES * len(SEEDS))
    counts = run_lengths.histogram(lengths)
    label = f"{corner}_{ref / 1e6:.0f}"
    print(f"lock_statistics: {label}: runs by length "
          + " ".join(f"{n}:{counts[n]}" for n in range(1, counts.size)),
          file=sys.stderr, flush=True)
    spice.report({f"{label}_runs": tail.runs, f"{label}_longest": tail.longest,
                  f"{label}_fit_from": tail.least, f"{label}_tail_runs": tail.tail_runs,
                  f"{label}_ratio": tail.ratio, f"{label}_ratio_upper": tail.ratio_upper,
                  f"{label}_fit_p": tail.fit_p,
                  f"{label}_length": run_lengths.shortest_length(tail),
                  f"{label}_cpu_s": cpu() - begin})
    return label, tail


def main():
    print(f"lock_statistics: {CYCLES} tracking cycles at each of the seeds {SEEDS}, every "
          "noise source on", file=sys.stderr, flush=True)
    tails = dict(study(corner, ref) for corner in CORNERS for ref in REF_FREQUENCIES)
    length, worst = run_lengths.choose(tails)
    tail = tails[worst]
    print(f"lock_statistics: worst {worst}", file=sys.stderr, flush=True)
    spice.report({"equal_limit": length,
                  "rate_at_limit": run_lengths.false_loss_rate(tail, length),
                  "rate_below_limit": run_lengths.false_loss_rate(tail, length - 1),
                  "rate_at_limit_best_fit": run_lengths.false_loss_rate(tail, length,
                                                                        upper=False),
                  "cpu_s": cpu()})
    if length != model.EQUAL_LIMIT:
        raise ValueError(f"the statistics ask for {length} equal decisions, the model "
                         f"uses {model.EQUAL_LIMIT}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lock_statistics failed: {error}", file=sys.stderr)
        sys.exit(1)
