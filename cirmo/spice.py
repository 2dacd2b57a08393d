# ----------------------------------------------------------------------------
# spice.py : ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    """The kit's folder from PDK_ROOT; an unset or wrong PDK_ROOT is an error."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(value) / "asap7"
    if not kit.is_dir():
        raise SimulationError(f"PDK_ROOT holds no asap7 kit ({kit} is missing)")
    return kit


def osdi_model():
    path = pdk_root() / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"the kit's compiled BSIM-CMG model {path} is missing")
    return path


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)


def corner_from_env():
    """The corner that signoff hands a command bench."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff, missing " + " ".join(missing))
    params = {}
    for key in ("RSCALE", "CSCALE", "CWIRE"):
        params[key.lower()] = float(os.environ["SIGNOFF_" + key])
    corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), params)
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"signoff file {path} is missing")
    return corner


@dataclass
class Run:
    log: str
    figures: dict
    data: dict
    method: str = "trap"
    retried: bool = False


def run(corner, name, body, tstop=None, save=(), usage=False):
    """Run one deck in its own folder and return its log, printed figures and saved vectors.

    body holds the circuit and analysis lines; the header and cells of the corner
    are placed ahead of it.  With tstop given, the run must reach it, because an
    aborted transient still exits with code 0.  With usage, the log ends with
    ngspice's time points, iterations and times.
    """
    folder = Path(corner.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_model()}\n")
    control = ["set wr_singlescale", "set wr_vecnames", "run"]
    if tstop is not None:
        control.append("let run_end = time[length(time)-1]")
        control.append("print run_end")
    if save:
        control.append("wrdata data.txt " + " ".join(save))
    if usage:
        control.append("rusage all")
    deck = [f"* {name} at {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            body,
            ".control", *control, ".endc", ".end", ""]
    (folder / "run.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if "method=trap" in body and re.search(r"timestep too small", log, re.IGNORECASE):
        # trap can stall on a sharp reference edge at ff; gear is tried once instead
        print(f"{name}: trapezoidal run stopped on its time step, run again with gear",
              file=sys.stderr, flush=True)
        again = run(corner, name, body.replace("method=trap", "method=gear"), tstop, save, usage)
        again.retried = True
        return again
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {folder}/run.log")
    for line in log.splitlines():
        if re.search(r"\b(error|Error|ERROR)\b", line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
        if "timestep too small" in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
    figures = parse_figures(log)
    if tstop is not None:
        reached = figures.get("run_end")
        if reached is None or reached < tstop * (1 - 1e-6):
            raise SimulationError(f"{name}: transient stopped at {reached} of {tstop}")
    data = read_data(folder / "data.txt") if save else {}
    method = "gear" if "method=gear" in body else "trap"
    return Run(log, figures, data, method)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_data(path):
    """Columns written by wrdata with a single scale and vector names."""
    if not Path(path).is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.size == 0 or values.shape[1] != len(names):
        raise SimulationError(f"{path} has {values.shape} values for {len(names)} names")
    columns = {name: values[:, column] for column, name in enumerate(names)}
    if "time" in columns:
        # ngspice can write a breakpoint twice; the later sample is kept
        keep = np.append(np.diff(columns["time"]) > 0, True)
        columns = {name: column[keep] for name, column in columns.items()}
    return columns


def workers():
    """ngspice processes that a bench may run at once: the cores that signoff gives it.

    signoff sets OMP_NUM_THREADS for each command bench; a run outside signoff
    without it gets one process at a time."""
    value = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(value)
    except ValueError:
        raise SimulationError(f"OMP_NUM_THREADS={value!r} is not a whole number") from None
    if count < 1:
        raise SimulationError(f"OMP_NUM_THREADS={count} leaves no core")
    return count


def run_many(jobs):
    """Run (corner, name, body, tstop, save[, usage]) tuples, at most workers() at once."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def report(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}", flush=True)
