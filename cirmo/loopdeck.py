# ----------------------------------------------------------------------------
# loopdeck.py : closed-loop and open-loop decks of the CIRMO core
# ----------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from cirmo.spice import ROOT, Corner

BLOCKS = ["delay_cell", "inj_mux", "ref_buf", "div16", "sel_gen", "pd", "cp", "lpf",
          "bias", "out_buf", "prescaler"]
ASSEMBLIES = ["core/ring.sp", "core/cirmo_core.sp"]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

LOCAL_CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}
CWIRE = 0.15e-15
REF_PERIOD = 4e-9
OUTPUT_LOAD = 10e-15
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
        f".include {PDK}/models/ngspice/7nm_{setting['process']}.pm",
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
    vfine_start: float = 0.35
    vfine_forced: float = None
    refs: int = 40
    max_step: float = 1e-12
    kick: bool = True
    extra: list = field(default_factory=list)


def bits(value, count=5):
    if not 0 <= value < 2 ** count:
        raise ValueError(f"code {value} out of range")
    return [(value >> index) & 1 for index in range(count)]


def level(name, on, vdd):
    return f"V{name} {name} 0 {vdd if on else 0}"


def bench_body(corner, setting):
    """Stimulus, controls, loads and transient of one core run."""
    vdd = corner.vdd
    stop = setting.refs * REF_PERIOD
    lines = [assembly_text(), "", "* supply, measured through its own source",
             f"Vdd vdd 0 {vdd}", "",
             "* reference through a pad-like source impedance",
             f"Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {REF_PERIOD / 2 - 20e-12} {REF_PERIOD})",
             "Rref ref_src ref_in 100", ""]
    lines.append("* controls")
    for index, bit in enumerate(bits(setting.coarse)):
        lines.append(level(f"cb{index}", bit, vdd))
    for index, bit in enumerate(bits(setting.trim)):
        lines.append(level(f"trim{index}", bit, vdd))
    for name in ("ring_en", "inj_en", "cp_en", "cal_en", "vf_preset", "fup", "fdn", "pre_rstb"):
        lines.append(level(name, getattr(setting, name), vdd))
    release = 1e-9 + setting.align_refs * REF_PERIOD + REF_PERIOD / 2
    lines.append(f"Valign align 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)")
    if setting.boost_refs is None:
        lines.append(level("boost", setting.boost, vdd))
    else:
        drop = 1e-9 + setting.boost_refs * REF_PERIOD + REF_PERIOD / 2
        lines.append(f"Vboost boost 0 pwl(0 {vdd} {drop} {vdd} {drop + 20e-12} 0)")
    lines += ["", "* core and output loads", f"Xcore {PORTS} cirmo_core"]
    for name in ("i", "ib", "q", "qb"):
        lines.append(f"Cload_{name} {name} 0 {OUTPUT_LOAD}")
    if setting.vfine_forced is not None:
        lines += ["", "* fine input held for an open-loop run",
                  f"Vfine vfine_src 0 {setting.vfine_forced}", "Rfine vfine_src vfine 100"]
    initial = [f"v(vfine)={setting.vfine_start}"]
    if setting.kick:
        initial += [f"v(xcore.p1)={vdd}", "v(xcore.n1)=0", f"v(xcore.p2)={vdd}", "v(xcore.n2)=0"]
    lines += ["", ".ic " + " ".join(initial), *setting.extra,
              ".options method=trap",
              f".tran 0.5p {stop} 0 {setting.max_step}"]
    return "\n".join(lines), stop


SAVED = ["v(ref_in)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(miss)", "v(early)", "v(vfine)",
         "v(ref_clk)", "v(pre_clk)", "i(Vdd)"]
