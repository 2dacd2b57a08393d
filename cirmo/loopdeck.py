# ----------------------------------------------------------------------------
# loopdeck.py : closed-loop and open-loop decks of the CIRMO core
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from cirmo.spice import ROOT, Corner, pdk_root

BLOCKS = ["delay_cell", "inj_mux", "ref_buf", "div16", "sel_gen", "pd", "cp", "lpf",
          "bias", "out_buf", "prescaler"]
ASSEMBLIES = ["core/ring.sp", "core/cirmo_core.sp"]

LOCAL_CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}
CWIRE = 0.15e-15
REF_PERIOD = 4e-9
OUTPUT_LOAD = 10e-15
LOGIC_LOAD = 2e-15
PORTS = ("ref_in cb0 cb1 cb2 cb3 cb4 trim0 trim1 trim2 trim3 trim4 ring_en inj_en align cp_en "
         "boost fup fdn vf_preset cal_en pre_rstb i ib q qb pre_clk ref_clk early late miss vfine "
         "vdd 0")


def strip_includes(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.strip().lower().startswith(".include"))


def assembly_text():
    """The ring and core assemblies, whose cells come from the netlist instead."""
    return "\n".join(strip_includes((ROOT / path).read_text()) for path in ASSEMBLIES)


def block_file(name, standin):
    if name not in BLOCKS:
        raise ValueError(f"{name} is not a block of the core")
    folder = "benches/standins" if standin else "cells"
    path = ROOT / folder / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def local_corner(name, folder, transistor=BLOCKS):
    """A corner for runs outside signoff: its own header and a netlist of the chosen cells.

    Blocks not in transistor come from their behavioural stand-ins."""
    setting = LOCAL_CORNERS[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {name}",
        f".include {pdk_root()}/models/ngspice/7nm_{setting['process']}.pm",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".param rscale={setting['rscale']}",
        f".param cscale={setting['cscale']}",
        f".param cwire={CWIRE}", ""]))
    netlist = folder / "cells.spice"
    parts = [f"* cells of a local run at {name}"]
    for block in BLOCKS:
        parts.append(strip_includes(block_file(block, block not in transistor).read_text()))
    netlist.write_text("\n".join(parts) + "\n")
    params = dict(rscale=setting["rscale"], cscale=setting["cscale"], cwire=CWIRE)
    return Corner(name, setting["vdd"], setting["temp"], header, netlist, folder, params)


@dataclass
class Setting:
    """Static controls of one run, as the logic would hold them."""
    coarse: int = 16
    trim: int = 16
    ring_en: int = 1
    inj_en: int = 1
    cp_en: int = 1
    boost: int = 1
    cal_en: int = 0
    vf_preset: int = 0
    fup: int = 0
    fdn: int = 0
    pre_rstb: int = 1
    align_refs: int = 2
    boost_refs: int = None
    boost_drop: float = None
    vfine_start: float = 0.35
    vfine_forced: float = None
    refs: int = 40
    stop: float = None
    max_step: float = 1e-12
    settled: dict = field(default_factory=dict)
    ref_delay: float = 1e-9
    ref_pulses: tuple = ()
    align_release: float = None
    logic: list = field(default_factory=list)
    extra: list = field(default_factory=list)


def bits(value, count=5):
    if not 0 <= value < 2 ** count:
        raise ValueError(f"code {value} out of range")
    return [(value >> index) & 1 for index in range(count)]


RAMP = 100e-12
RAMP_REF = 20e-12
BIAS_START = 200e-12


def level(name, on, vdd):
    """A static control that rises with the supply."""
    if not on:
        return f"V{name} {name} 0 0"
    return f"V{name} {name} 0 pwl(0 0 {RAMP} {vdd})"


def step(name, vdd, at, rising):
    """A control that changes once, at a stated time."""
    first, second = (0, vdd) if rising else (vdd, 0)
    start = 0 if rising else f"0 0 {RAMP} {vdd}"
    if rising:
        return f"V{name} {name} 0 pwl(0 0 {at} 0 {at + 20e-12} {vdd})"
    return f"V{name} {name} 0 pwl({start} {at} {first} {at + 20e-12} {second})"


def reference_source(setting, vdd):
    """A periodic reference, or one with the explicit (rise, fall) times of ref_pulses.

    Pulse times keep 12 digits. Rounded to 6, they fell on a 10 fs grid that a
    run pinned at its 2 ps largest step could reach within one rounding step,
    and the transient then stopped on its time step at that breakpoint (the
    2.8 GHz transfer run of the injection bench at tt, at 23.83 ns)."""
    if not setting.ref_pulses:
        return (f"Vref ref_src 0 pulse(0 {vdd} {setting.ref_delay} 20p 20p "
                f"{REF_PERIOD / 2 - 20e-12} {REF_PERIOD})")
    points = ["0 0"]
    last = 0.0
    for rise, fall in setting.ref_pulses:
        if not last < rise < fall - RAMP_REF:
            raise ValueError(f"reference pulse {rise:.6g} to {fall:.6g} s is out of order")
        points += [f"{rise:.12g} 0", f"{rise + RAMP_REF:.12g} {vdd}",
                   f"{fall:.12g} {vdd}", f"{fall + RAMP_REF:.12g} 0"]
        last = fall + RAMP_REF
    return "Vref ref_src 0 pwl(" + " ".join(points) + ")"


def pump_controls(setting, release, vdd):
    """cp_en and boost from sources, for a run without the lock detector logic."""
    if setting.cp_en:
        lines = [step("cp_en", vdd, release, rising=True)]
    else:
        lines = [level("cp_en", 0, vdd)]
    if setting.boost_drop is not None:
        lines.append(step("boost", vdd, setting.boost_drop, rising=False))
    elif setting.boost_refs is None:
        lines.append(level("boost", setting.boost, vdd))
    else:
        drop = 1e-9 + setting.boost_refs * REF_PERIOD + REF_PERIOD / 2
        lines.append(step("boost", vdd, drop, rising=False))
    return lines


def bench_body(corner, setting):
    """Stimulus, controls, loads and transient of one core run.

    The run starts with uic, since an operating point of the whole core does not
    converge: the filter and the settled bias nodes are set, every other node
    starts at zero under a full supply."""
    vdd = corner.vdd
    stop = setting.stop if setting.stop is not None else setting.refs * REF_PERIOD
    lines = [assembly_text(), "", "* supply, measured through its own source",
             f"Vdd vdd 0 {vdd}", "",
             "* reference through a pad-like source impedance",
             reference_source(setting, vdd),
             "Rref ref_src ref_in 100", ""]
    lines.append("* controls")
    for index, bit in enumerate(bits(setting.coarse)):
        lines.append(level(f"cb{index}", bit, vdd))
    for index, bit in enumerate(bits(setting.trim)):
        lines.append(level(f"trim{index}", bit, vdd))
    for name in ("inj_en", "cal_en", "vf_preset", "fup", "fdn", "pre_rstb"):
        lines.append(level(name, getattr(setting, name), vdd))
    if setting.ring_en:
        lines.append(f"Vring_en ring_en 0 pwl(0 0 {BIAS_START} 0 {BIAS_START + RAMP} {vdd})")
    else:
        lines.append("Vring_en ring_en 0 0")
    release = setting.align_release
    if release is None:
        release = 1e-9 + setting.align_refs * REF_PERIOD + REF_PERIOD / 2
    lines.append(step("align", vdd, release, rising=False))
    if setting.logic:
        lines += ["", "* lock detector logic, which drives cp_en and boost", *setting.logic]
    else:
        lines += pump_controls(setting, release, vdd)
    lines += ["", "* core and output loads", f"Xcore {PORTS} cirmo_core"]
    for name in ("i", "ib", "q", "qb"):
        lines.append(f"Cload_{name} {name} 0 {OUTPUT_LOAD}")
    # pre_clk and miss carry the divider bench's load on pre_clk. With only their
    # drivers' drains on them, their edges overshot the supply and stopped the
    # transient at ff.
    for name in ("pre_clk", "miss"):
        lines.append(f"Cload_{name} {name} 0 {LOGIC_LOAD}")
    if setting.vfine_forced is not None:
        lines += ["", "* fine input held for an open-loop run",
                  f"Vfine vfine_src 0 pwl(0 0 {RAMP} {setting.vfine_forced})",
                  "Rfine vfine_src vfine 100"]
    # the supply is set too, so that capacitors to vdd start with their true charge
    initial = [f"v(vdd)={vdd}", f"v(vfine)={setting.vfine_start}",
               f"v(xcore.xlpf.mid)={setting.vfine_start}"]
    initial += [f"v(xcore.{node})={value:.6g}" for node, value in sorted(setting.settled.items())]
    lines += ["", ".ic " + " ".join(initial), *setting.extra,
              ".options method=trap",
              f".tran 0.5p {stop} 0 {setting.max_step} uic"]
    return "\n".join(lines), stop


SETTLE_TIME = 150e-9
SETTLE_INPUTS = {"vdd", "en", "win", "low", "vfine", "vfine_src", "run_end"}


def settle_bias(corner, vfine, run):
    """Node voltages of the bias and pump after their own power-up.

    The pump's local bias nodes are decoupled by 300 fF each and charge in about
    60 ns, far longer than a loop run can afford, so the loop starts from the
    voltages that a short run of bias and pump alone settles to."""
    vdd = corner.vdd
    body = "\n".join([
        f"Vdd vdd 0 pwl(0 0 {RAMP} {vdd})",
        f"Ven en 0 pwl(0 0 {BIAS_START} 0 {BIAS_START + RAMP} {vdd})",
        f"Vwin win 0 pwl(0 0 {RAMP} {vdd})",
        "Vlow low 0 0",
        f"Vfine vfine_src 0 {vfine}",
        "Rfine vfine_src vfine 100",
        "Xbias vfine en vbn vfn vbp vdd 0 bias",
        "Xcp low low win en low low low low vfine vbp vbn vdd 0 cp",
        "Xlpf vfine 0 lpf",
        ".options method=gear",
        f".tran 10p {SETTLE_TIME} {SETTLE_TIME - 50e-12} 10p uic"])
    result = run(corner, "settle_bias", body, tstop=SETTLE_TIME, save=["all"])
    settled = {}
    for name, values in result.data.items():
        if "#" in name or name.startswith("n.") or name in SETTLE_INPUTS or name == "time":
            continue
        settled[name] = float(values[-1])
    if not {"vbn", "vfn", "vbp"} <= settled.keys():
        raise ValueError("the bias settling run lost its outputs")
    return settled


SAVED = ["v(ref_in)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(miss)", "v(early)", "v(vfine)",
         "v(ref_clk)", "v(pre_clk)", "i(Vdd)"]


# ----------------------------------------------------------------------------
# Closed-loop run plan
# ----------------------------------------------------------------------------

class LoopPlan(NamedTuple):
    pulses: tuple
    boost_drop: float
    first_tracking: int
    stop: float


MISS_READ = 100e-12


def loop_plan(align, first_rise, acquisition, tracking, ref_period=REF_PERIOD):
    """Reference pulses, gear change and end of a closed run.

    Reference edge 0 aligns the divider and edge 1 is the first injection.
    Edges 1 to acquisition run in the acquisition gear, the next tracking
    edges in the tracking gear, and one edge more closes the last cycle. The
    gear drops a quarter reference period after the first tracking edge
    rises, after the last acquisition packet (which follows a falling edge)
    and ahead of the first tracking one. A drop on the rising edge put two
    breakpoints 1e-22 s apart and stopped the transient on its time step.
    The run ends once the miss flag of the last edge has been read."""
    if acquisition < 1 or tracking < 1:
        raise ValueError(f"{acquisition} acquisition and {tracking} tracking cycles")
    if not first_rise > align + ref_period / 2 + RAMP_REF:
        raise ValueError(f"the first injection at {first_rise:.6g} s overlaps the alignment pulse")
    high = ref_period / 2
    pulses = [(align, align + high)]
    pulses += [(first_rise + k * ref_period, first_rise + k * ref_period + high)
               for k in range(acquisition + tracking + 1)]
    first_tracking = acquisition + 1
    stop = pulses[-1][1] + RAMP_REF + 2 * MISS_READ
    drop = pulses[first_tracking][0] + ref_period / 4
    return LoopPlan(tuple(pulses), drop, first_tracking, stop)


class LogicPlan(NamedTuple):
    pulses: tuple
    limit: int
    stop: float


def logic_plan(align, first_rise, limit, ref_period=REF_PERIOD):
    """Reference pulses and end of a closed run whose gear the lock detector sets.

    Reference edge 0 aligns the divider and edges 1 to limit follow it. The
    logic ends the run once its tracking cycles are done, so limit is only the
    cap, and the run stops at it once the miss flag of edge limit is read."""
    if not isinstance(limit, int) or limit < 2:
        raise ValueError(f"{limit!r} reference edges is not a count of at least 2")
    if not first_rise > align + ref_period / 2 + RAMP_REF:
        raise ValueError(f"the first injection at {first_rise:.6g} s overlaps the alignment pulse")
    high = ref_period / 2
    pulses = [(align, align + high)]
    pulses += [(first_rise + k * ref_period, first_rise + k * ref_period + high)
               for k in range(limit)]
    return LogicPlan(tuple(pulses), limit, pulses[-1][1] + RAMP_REF + 2 * MISS_READ)


def start_voltage(vfine, gain, period, target_error, ref_period=REF_PERIOD):
    """Fine voltage that leaves target_error of edge error a reference cycle.

    period is the ring's period in the core at vfine and gain its fine gain in
    Hz/V; a positive error is a ring that runs fast of the reference."""
    if not (gain > 0 and period > 0):
        raise ValueError(f"gain {gain} and period {period} must be positive")
    wanted = (ref_period - target_error) / 16
    return vfine + (1 / wanted - 1 / period) / gain
