# ----------------------------------------------------------------------------
# cosim.py : lock detector logic in the ngspice deck
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

from cirmo.spice import ROOT, SimulationError

WRAPPER       = ROOT / "core" / "lock_cosim.sv"
LOCK_RTL      = ROOT / "rtl" / "cirmo_lock.sv"
CAPTURE_RTL   = ROOT / "rtl" / "cirmo_capture.sv"
TOP           = "lock_cosim"
LIBRARIES     = ("ivlng.so", "ivlng.vpi")
FINISH_DELAY  = 240e-12
TIMESCALE     = 1e-12

# Bridge timing from the kit's INVx1_ASAP7_75t_R at tt, driving a copy of itself
# and 2 fF: 14 ps of delay, 26 ps rising and 20 ps falling from 10 to 90 %. The
# bridges ramp linearly, so their full ramps are the 10-90 % times over 0.8.
GATE_DELAY    = 14e-12
RISE_TIME     = 33e-12
FALL_TIME     = 25e-12

INPUTS  = ("ref_clk", "lock_rst_n", "align", "early", "miss")
OUTPUTS = ("boost", "cp_en", "locked", "lock_lost", "lock_finish")
SAVED   = [f"v({name})" for name in OUTPUTS]


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def library_folder():
    """ngspice's code-model folder, next to its binary, where d_cosim finds ivlng."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on the PATH")
    return Path(binary).resolve().parent.parent / "lib" / "ngspice"


def check_tools(folder=None):
    """iverilog and the Icarus bridge of d_cosim; either missing is an error."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SimulationError("iverilog is not on the PATH, so the lock logic cannot be compiled")
    folder = Path(folder) if folder is not None else library_folder()
    missing = [name for name in LIBRARIES if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"d_cosim cannot run Icarus: {' and '.join(missing)} missing "
                              f"in {folder}")
    return compiler


def compile_lock(folder, tracking_refs, sources=(WRAPPER, CAPTURE_RTL, LOCK_RTL),
                 libraries=None):
    """The wrapper, the input flops and the lock detector compiled into
    folder/lock_cosim.vvp."""
    if not isinstance(tracking_refs, int) or not 1 <= tracking_refs <= 255:
        raise ValueError(f"{tracking_refs!r} tracking cycles is not a count from 1 to 255")
    compiler = check_tools(libraries)
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"logic source {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{TOP}.vvp"
    target.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-s", TOP, "-o", str(target),
               f"-P{TOP}.TRACKING_REFS={tracking_refs}",
               f"-P{TOP}.FINISH_DELAY={round(FINISH_DELAY / TIMESCALE)}",
               *[str(source) for source in sources]]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"iverilog failed on the lock logic: {done.stderr.strip()}")
    return target


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def lock_lines(vvp, vdd):
    """Bridges, d_cosim instance and reset of the lock detector.

    ref_clk, align, early and miss are read at half the supply; boost, cp_en,
    locked, lost and the end marker come back as analog levels. The bridges
    sense without loading, so the core's nodes carry what the runs without the
    logic give them. Each bridge and the logic's output take one gate delay.

    The reset starts high and falls at once, because d_cosim passes the logic
    no event for a level that it already had at time zero, so a reset low from
    the start would never be seen. The logic's outputs are undefined for the
    first 40 ps, while the supply's controls still ramp."""
    if not Path(vvp).is_file():
        raise SimulationError(f"compiled lock logic {vvp} is missing")
    digital_in = " ".join(f"lock_d_{name}" for name in INPUTS)
    digital_out = " ".join(f"lock_d_{name}" for name in OUTPUTS)
    half = vdd / 2
    return [
        f"Vlock_rst_n lock_rst_n 0 pwl(0 {vdd} 1p {vdd} 21p 0 400p 0 420p {vdd})",
        f"Alock_in [{' '.join(INPUTS)}] [{digital_in}] lock_in",
        f".model lock_in adc_bridge in_low={half:.6g} in_high={half:.6g} "
        f"rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g}",
        f"Alock [{digital_in}] [{digital_out}] lock_logic",
        f'.model lock_logic d_cosim simulation="ivlng" delay={GATE_DELAY:.3g} '
        f'sim_args=["{Path(vvp).resolve()}"]',
        f"Alock_out [{digital_out}] [{' '.join(OUTPUTS)}] lock_out",
        f".model lock_out dac_bridge out_low=0 out_high={vdd:.6g} out_undef={half:.6g} "
        f"t_rise={RISE_TIME:.3g} t_fall={FALL_TIME:.3g}",
    ]


def control_lines(vdd, end=True):
    """Control lines of a deck with the logic, and its end at the end marker.

    ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
    device is in it, which changes the time steps of every analog node; xtrtol
    keeps the 7 of the runs without the logic."""
    lines = [".control", "set xtrtol=7"]
    if end:
        lines.append(f"stop when v(lock_finish) > {vdd / 2:.6g}")
    return lines + [".endc"]
