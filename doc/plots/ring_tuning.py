# ----------------------------------------------------------------------------
# ring_tuning.py : generates ring_tuning_tt.png from the ring bench table
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/ring_tuning.py build/.../ring_tuning.csv
# The table is the ring_tuning.csv that benches/ring.py writes in its run
# folder at the typical corner.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

OUTPUT = Path(__file__).resolve().parent / "ring_tuning_tt.png"


def main(table_path):
    with open(table_path) as handle:
        names = handle.readline().strip().split(",")
        table = np.loadtxt(handle, delimiter=",", ndmin=2)
    if table.shape != (32, 4):
        raise SystemExit(f"{table_path}: expected 32 codes and 3 fine levels")
    codes = table[:, 0]

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        level = name.split("_")[1]
        axis.plot(codes, table[:, column], marker=".", linewidth=1, label=f"vfine {level} V")
    axis.axhspan(2.8, 4.4, color="0.92", zorder=0, label="output range")
    axis.axhline(4.0, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Ring tuning at tt (schematic)")
    axis.set_xlim(0, 31)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ring_tuning.py TABLE.csv")
    main(sys.argv[1])
