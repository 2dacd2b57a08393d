# ----------------------------------------------------------------------------
# test_behavioural.py : netlist swaps and timing of the settling run's models
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import behavioural

STAGE = """.subckt delay_cell inp inn outp outn vdd vss
.param base_gain = 1.2
.param fine_gain = 1.2
R1 inp outp 1k
.ends delay_cell"""

NETLIST = """* cells
.subckt inj_mux a b
R1 a b 1
.ends inj_mux
.subckt delay_cell inp inn outp outn vdd vss
N1 outp inp vss vss nmos_rvt l=20n nfin=2
.ends delay_cell
.subckt cp x y
R1 x y 1
.ends cp
"""


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_values_replace_their_lines():
    text = behavioural.with_values(STAGE, {"base_gain": 1.5, "fine_gain": 0.75})
    assert ".param base_gain = 1.5\n" in text
    assert ".param fine_gain = 0.75\n" in text


@pytest.mark.parametrize("values", [{"gain": 1.0}, {"base_gain": float("nan")}])
def test_unknown_or_garbled_value_fails(values):
    with pytest.raises(ValueError):
        behavioural.with_values(STAGE, values)


def test_swap_replaces_only_its_subckt():
    swapped = behavioural.swap_subckt(NETLIST, "delay_cell", STAGE)
    assert "nmos_rvt" not in swapped
    assert swapped.count(".subckt delay_cell") == 1
    assert ".subckt inj_mux" in swapped and ".subckt cp" in swapped
    assert swapped.index(".subckt inj_mux") < swapped.index(".subckt delay_cell") \
        < swapped.index(".subckt cp")


def test_swap_of_a_missing_or_doubled_subckt_fails():
    with pytest.raises(ValueError):
        behavioural.swap_subckt(NETLIST, "div16", STAGE.replace("delay_cell", "div16"))
    with pytest.raises(ValueError):
        behavioural.swap_subckt(NETLIST + NETLIST, "delay_cell", STAGE)
    with pytest.raises(ValueError):
        behavioural.swap_subckt(NETLIST, "delay_cell", STAGE.replace("delay_cell", "other"))


# ----------------------------------------------------------------------------
# Edge shape
# ----------------------------------------------------------------------------

def triangle(rise, fall, cycles=8, step=0.1e-12):
    """A triangle between -0.5 and 0.5 that rises in rise and falls in fall."""
    period = rise + fall
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    x = np.where(phase < rise, -0.5 + phase / rise, 0.5 - (phase - rise) / fall)
    return t, x


def test_edges_of_a_known_triangle():
    t, x = triangle(40e-12, 120e-12)
    rise, fall = behavioural.edge_times(t, x, np.zeros_like(x), 200e-12)
    # from -60 % to +60 % of the half swing is 1.2 / 2 of each ramp
    assert rise == pytest.approx(24e-12, rel=1e-3)
    assert fall == pytest.approx(72e-12, rel=1e-3)


def test_edges_swap_with_the_inputs():
    t, x = triangle(40e-12, 120e-12)
    rise, fall = behavioural.edge_times(t, np.zeros_like(x), x, 200e-12)
    assert rise == pytest.approx(72e-12, rel=1e-3)
    assert fall == pytest.approx(24e-12, rel=1e-3)


def test_edges_of_a_flat_or_short_signal_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        behavioural.edge_times(t, np.zeros_like(t), np.zeros_like(t), 0.1e-9)
    with pytest.raises(ValueError):
        behavioural.edge_times(t, np.sin(t * 1e10), np.zeros(50), 0.1e-9)
    with pytest.raises(ValueError):
        behavioural.edge_times(t, np.sin(t * 1e10), np.zeros_like(t), 2e-9)


# ----------------------------------------------------------------------------
# Divider timing
# ----------------------------------------------------------------------------

def square(t, edges, vdd, ramp=10e-12):
    """A waveform that toggles at each of edges with a linear ramp centred on it."""
    level = np.zeros_like(t)
    state = 0.0
    for edge in edges:
        target = vdd - state
        ramped = np.clip((t - edge) / ramp + 0.5, 0, 1)
        level += np.where(t >= edge - ramp / 2, (target - state) * ramped, 0)
        state = target
    return level


def divider_run(vdd=0.7, period=250e-12, rise=(15e-12, 14e-12, 13e-12, 12e-12),
                fall=(24e-12, 23e-12, 22e-12, 21e-12), pre=(60e-12, 70e-12)):
    """Waveforms of a ripple divider with known delays, stage by stage."""
    t = np.arange(0, 40 * period, 0.2e-12)
    clock = 0.1e-9 + period * np.arange(40)
    data = {"time": t}
    ck = np.sort(np.concatenate([clock, clock + period / 2]))
    data["v(q)"] = square(t, ck, vdd)
    data["v(i)"] = data["v(q)"].copy()
    rises = clock
    for stage in range(4):
        toggles, state = [], 0
        for edge in rises:
            toggles.append(edge + (rise[stage] if state == 0 else fall[stage]))
            state ^= 1
        toggles = np.array(toggles)
        data[f"v(d{stage})"] = square(t, toggles, vdd)
        rises = toggles[0::2]
    toggles, state = [], 0
    for index, edge in enumerate(clock):
        if index % 4 == 0:
            toggles.append(edge + (pre[0] if state == 0 else pre[1]))
            state ^= 1
    data["v(pre_clk)"] = square(t, np.array(toggles), vdd)
    for name in ("i(Vsq)", "i(Vsqb)", "i(Vsi)"):
        data[name] = np.zeros_like(t)
    return data


def test_divider_delays_of_a_known_ripple():
    timing = behavioural.divider_timing(divider_run(), 0.7, 0.05e-9)
    for stage, (rise, fall) in enumerate(zip((15, 14, 13, 12), (24, 23, 22, 21))):
        assert timing[f"rise{stage}"] == pytest.approx(rise * 1e-12, abs=0.05e-12)
        assert timing[f"fall{stage}"] == pytest.approx(fall * 1e-12, abs=0.05e-12)
    assert timing["pre_rise"] == pytest.approx(60e-12, abs=0.05e-12)
    assert timing["pre_fall"] == pytest.approx(70e-12, abs=0.05e-12)
    assert timing["ramp"] == pytest.approx(6e-12, abs=0.05e-12)


def test_divider_delays_in_the_other_order():
    timing = behavioural.divider_timing(
        divider_run(rise=(24e-12, 23e-12, 22e-12, 21e-12), fall=(15e-12, 14e-12, 13e-12, 12e-12),
                    pre=(70e-12, 60e-12)), 0.7, 0.05e-9)
    assert timing["rise0"] == pytest.approx(24e-12, abs=0.05e-12)
    assert timing["fall3"] == pytest.approx(12e-12, abs=0.05e-12)
    assert timing["pre_rise"] == pytest.approx(70e-12, abs=0.05e-12)


def test_divider_without_toggles_fails():
    data = divider_run()
    data["v(d2)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        behavioural.divider_timing(data, 0.7, 0.05e-9)
