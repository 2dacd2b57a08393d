# ----------------------------------------------------------------------------
# test_block_noise.py : referral, power sums, fits and .noise reading
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cirmo import block_noise, spice

FREQUENCY = np.logspace(4, 12, 81)


# ----------------------------------------------------------------------------
# Voltage to time
# ----------------------------------------------------------------------------

def test_timing_rms_divides_by_slope():
    assert block_noise.timing_rms(2e-3, 1e10) == pytest.approx(0.2e-12)
    assert block_noise.timing_rms(2e-3, -1e10) == pytest.approx(0.2e-12)
    assert block_noise.timing_rms(2e-3, 2e10) == pytest.approx(0.1e-12)


@pytest.mark.parametrize("voltage, slope", [(1e-3, 0.0), (1e-3, np.nan), (-1e-3, 1e10),
                                            (np.inf, 1e10)])
def test_timing_rms_rejects_bad_input(voltage, slope):
    with pytest.raises(ValueError):
        block_noise.timing_rms(voltage, slope)


def test_power_sum_adds_squares_in_any_order():
    assert block_noise.power_sum([3e-15, 4e-15]) == pytest.approx(5e-15)
    assert block_noise.power_sum([4e-15, 3e-15]) == pytest.approx(5e-15)
    assert block_noise.power_sum([1e-15, 1e-15, 1e-15, 1e-15]) == pytest.approx(2e-15)


@pytest.mark.parametrize("values", [[], [1e-15, -1e-15], [1e-15, np.nan], None])
def test_power_sum_rejects_bad_input(values):
    with pytest.raises(ValueError):
        block_noise.power_sum(values)


def test_charge_timing_of_a_white_current():
    density = np.full(FREQUENCY.size, 4e-24)
    window, current = 5e-12, 50e-6
    expected = window * math.sqrt(4e-24 * (1 / (2 * window) - 1e4)) / current
    result = block_noise.charge_timing(density, FREQUENCY, window, current)
    assert result == pytest.approx(expected, rel=1e-6)
    assert block_noise.charge_timing(density, FREQUENCY, window, -2 * current) \
        == pytest.approx(expected / 2, rel=1e-6)
    assert block_noise.charge_timing(density, FREQUENCY, 2 * window, current) \
        == pytest.approx(expected * math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("window, current", [(0.0, 1e-5), (5e-12, 0.0), (-5e-12, 1e-5)])
def test_charge_timing_rejects_bad_input(window, current):
    with pytest.raises(ValueError):
        block_noise.charge_timing(np.ones(FREQUENCY.size), FREQUENCY, window, current)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_integrate_white_and_flicker():
    assert block_noise.integrate(FREQUENCY, np.full(FREQUENCY.size, 1e-16), 1e4, 1e9) \
        == pytest.approx(1e-16 * (1e9 - 1e4), rel=1e-6)
    flicker = 3e-11 / FREQUENCY
    assert block_noise.integrate(FREQUENCY, flicker, 1e4, 1e9) \
        == pytest.approx(3e-11 * math.log(1e5), rel=1e-6)


def test_integrate_between_sweep_points():
    density = np.full(FREQUENCY.size, 2e-16)
    assert block_noise.integrate(FREQUENCY, density, 1.5e4, 4.4e10) \
        == pytest.approx(2e-16 * (4.4e10 - 1.5e4), rel=1e-6)


@pytest.mark.parametrize("low, high", [(1e3, 1e9), (1e4, 1e13), (1e9, 1e4), (1e4, 1e4)])
def test_integrate_rejects_band_outside_sweep(low, high):
    with pytest.raises(ValueError):
        block_noise.integrate(FREQUENCY, np.ones(FREQUENCY.size), low, high)


def test_negative_density_fails():
    density = np.full(FREQUENCY.size, 1e-16)
    density[40] = -1e-18
    with pytest.raises(spice.SimulationError):
        block_noise.integrate(FREQUENCY, density, 1e4, 1e9)


def test_nan_density_fails():
    density = np.full(FREQUENCY.size, 1e-16)
    density[3] = np.nan
    with pytest.raises(ValueError):
        block_noise.integrate(FREQUENCY, density, 1e4, 1e9)


# ----------------------------------------------------------------------------
# White and 1/f fit
# ----------------------------------------------------------------------------

def test_fit_finds_known_corner():
    white, corner = 6e-15, 3e4
    density = white * (1 + corner / FREQUENCY)
    fit_white, flicker, walk = block_noise.fit_white_flicker(FREQUENCY, density)
    assert fit_white == pytest.approx(white, rel=1e-3)
    assert flicker / fit_white == pytest.approx(corner, rel=1e-3)
    assert walk == pytest.approx(0.0, abs=1e-3 * white * 1e8)


def test_fit_keeps_the_leakage_term_apart():
    white, corner, walk = 6e-15, 3e4, 1e-7
    density = white * (1 + corner / FREQUENCY) + walk / FREQUENCY ** 2
    fit_white, flicker, fit_walk = block_noise.fit_white_flicker(FREQUENCY, density)
    assert fit_white == pytest.approx(white, rel=1e-3)
    assert flicker == pytest.approx(white * corner, rel=1e-3)
    assert fit_walk == pytest.approx(walk, rel=1e-3)


def test_fit_tells_white_from_flicker_in_both_orders():
    low_corner = block_noise.fit_white_flicker(FREQUENCY, 1e-15 * (1 + 1e4 / FREQUENCY))
    high_corner = block_noise.fit_white_flicker(FREQUENCY, 1e-15 * (1 + 1e6 / FREQUENCY))
    assert low_corner[1] / low_corner[0] == pytest.approx(1e4, rel=1e-3)
    assert high_corner[1] / high_corner[0] == pytest.approx(1e6, rel=1e-3)


def test_fit_fails_on_a_shape_it_cannot_follow():
    density = 1e-15 * (1 + (1e7 / FREQUENCY) ** 3)
    with pytest.raises(spice.SimulationError):
        block_noise.fit_white_flicker(FREQUENCY, density)


def test_fit_needs_points_in_band():
    with pytest.raises(ValueError):
        block_noise.fit_white_flicker(FREQUENCY[-5:], np.ones(5))


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

def noise_data():
    size = FREQUENCY.size
    return {
        "frequency": FREQUENCY.copy(),
        "onoise_spectrum": np.full(size, 5e-18),
        "inoise_spectrum": np.full(size, 2e-16),
        "onoise_n.xref.nin1": np.full(size, 3e-18),
        "onoise_n.xref.nin1_id": np.full(size, 2.9e-18),
        "onoise_n.xref.nin1_1overf": np.full(size, 1e-19),
        "onoise_n.xref.nip1": np.full(size, 2e-18),
        "onoise_n.xref.nip1_id": np.full(size, 2e-18),
        "onoise_rsense": np.full(size, 1e-21),
    }


def test_read_noise_keeps_device_totals_only():
    frequency, output, referred, totals = block_noise.read_noise(noise_data(), "case")
    assert sorted(totals) == ["n.xref.nin1", "n.xref.nip1", "rsense"]
    assert np.allclose(block_noise.selected(totals, r"^n\.xref\.", "case"), 5e-18)
    assert np.allclose(output / referred, 5e-18 / 2e-16)


@pytest.mark.parametrize("key", ["frequency", "onoise_spectrum", "inoise_spectrum"])
def test_read_noise_fails_without_a_vector(key):
    data = noise_data()
    del data[key]
    with pytest.raises(spice.SimulationError):
        block_noise.read_noise(data, "case")


def test_read_noise_fails_on_empty_output():
    with pytest.raises(spice.SimulationError):
        block_noise.read_noise({}, "case")


def test_read_noise_fails_without_devices():
    data = {key: value for key, value in noise_data().items() if "xref" not in key
            and key != "onoise_rsense"}
    with pytest.raises(spice.SimulationError):
        block_noise.read_noise(data, "case")


def test_read_noise_fails_on_negative_device_density():
    data = noise_data()
    data["onoise_n.xref.nin1"][10] = -1e-20
    with pytest.raises(spice.SimulationError):
        block_noise.read_noise(data, "case")


@pytest.mark.parametrize("damage", ["nan", "short", "unsorted"])
def test_read_noise_fails_on_garbled_vectors(damage):
    data = noise_data()
    if damage == "nan":
        data["inoise_spectrum"][5] = np.nan
    elif damage == "short":
        data["onoise_spectrum"] = data["onoise_spectrum"][:-1]
    else:
        data["frequency"] = data["frequency"][::-1]
    with pytest.raises(ValueError):
        block_noise.read_noise(data, "case")


def test_selected_fails_when_nothing_matches():
    _, _, _, totals = block_noise.read_noise(noise_data(), "case")
    with pytest.raises(spice.SimulationError):
        block_noise.selected(totals, r"^n\.xbias\.", "case")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_data(tmp_path / "data.txt")


# ----------------------------------------------------------------------------
# Netlist and edges
# ----------------------------------------------------------------------------

NETLIST = """
.subckt other a b
Nx a b a a nmos_rvt l=20n nfin=1
.ends other
.subckt stage in out en
+ vdd vss
* pull-up
Np out in vdd vdd pmos_rvt l=20n nfin=2   $ comment
Nn out in vss vss nmos_rvt l=20n nfin=2
Ng mid en out vss nmos_rvt l=20n nfin=1
Cw out vss {cwire}
.ends stage
"""


def test_subckt_reads_ports_and_devices():
    ports, devices = block_noise.subckt(NETLIST, "stage")
    assert ports == ("in", "out", "en", "vdd", "vss")
    assert [device.name for device in devices] == ["Np", "Nn", "Ng"]
    assert devices[0].nets == ("out", "in", "vdd", "vdd")
    assert devices[0].rest == "pmos_rvt l=20n nfin=2"
    assert [device.name for device in block_noise.devices_on(devices, "out")] \
        == ["Np", "Nn", "Ng"]
    assert [device.name for device in block_noise.devices_on(devices, "mid")] == ["Ng"]


def test_subckt_fails_when_absent():
    with pytest.raises(ValueError):
        block_noise.subckt(NETLIST, "missing")
    _, devices = block_noise.subckt(NETLIST, "stage")
    with pytest.raises(ValueError):
        block_noise.devices_on(devices, "in")


def test_net_vectors_name_ports_and_inner_nets():
    vectors = block_noise.net_vectors(("in", "out", "vdd"), "xs", {"in", "mid", "vdd", "vss"})
    assert vectors == {"in": "v(in)", "mid": "v(xs.mid)"}


def test_first_crossing_and_slope_of_both_edges():
    t = np.linspace(0, 100e-12, 1001)
    rising = np.clip((t - 40e-12) * 1e10, 0, 0.7)
    time, slope = block_noise.first_crossing(t, rising, 0.35, 10e-12)
    assert time == pytest.approx(75e-12, abs=1e-15)
    assert slope == pytest.approx(1e10, rel=1e-6)
    time, slope = block_noise.first_crossing(t, 0.7 - rising, 0.35, 10e-12)
    assert time == pytest.approx(75e-12, abs=1e-15)
    assert slope == pytest.approx(-1e10, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        block_noise.first_crossing(t, rising, 0.35, 80e-12)


def test_slope_needs_room_at_the_ends():
    t = np.linspace(0, 10e-12, 101)
    with pytest.raises(ValueError):
        block_noise.slope_at(t, t * 1e10, 0.5e-12)
    assert block_noise.slope_at(t, t * 1e10, 5e-12) == pytest.approx(1e10)


# ----------------------------------------------------------------------------
# Shared edge run
# ----------------------------------------------------------------------------

class EdgeDecks:
    """Stand-in for spice.run that records each edge deck and saves a ramp per vector."""

    def __init__(self):
        self.runs = []

    def run(self, corner, name, body, tstop=None, save=()):
        self.runs.append((name, body, tuple(save)))
        time = np.linspace(0, tstop, 11)
        return spice.Run("", {}, {"time": time, **{vector: time * 1e9 for vector in save}})


def edge_corner(tmp_path):
    text = "".join((spice.ROOT / "cells" / f"{cell}.sp").read_text()
                   for cell in ("inj_mux", "pd", "ref_buf"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return spice.Corner("tt", 0.7, 25.0, netlist, netlist, tmp_path)


def test_shared_run_stands_for_the_run_at_the_first_lead(monkeypatch):
    decks = EdgeDecks()
    monkeypatch.setattr(spice, "run", decks.run)
    shared = block_noise.edge_run(None, "detector_0", ["v(a)", "v(b)", "v(c)"])
    assert len(decks.runs) == 1
    assert block_noise.edge_run(None, "reference", ["v(c)", "v(a)"], shared=shared) is shared
    assert len(decks.runs) == 1

    # another lead runs its own deck
    moved = block_noise.FB_LEAD + 3e-12
    block_noise.edge_run(None, "detector_1", ["v(a)"], moved, shared=shared)
    assert len(decks.runs) == 2
    assert decks.runs[1][1] == block_noise.edge_body(moved)
    assert decks.runs[0][1] == block_noise.edge_body(block_noise.FB_LEAD)


def test_shared_run_without_a_vector_fails(monkeypatch):
    decks = EdgeDecks()
    monkeypatch.setattr(spice, "run", decks.run)
    shared = block_noise.edge_run(None, "detector_0", ["v(a)"])
    with pytest.raises(spice.SimulationError):
        block_noise.edge_run(None, "reference", ["v(a)", "v(b)"], shared=shared)


def test_edge_noise_runs_one_deck_with_the_vectors_of_both(monkeypatch, tmp_path):
    decks = EdgeDecks()
    monkeypatch.setattr(spice, "run", decks.run)
    given = {}
    monkeypatch.setattr(block_noise, "detector_noise",
                        lambda corner, shared: given.setdefault("detector", shared) and 1)
    monkeypatch.setattr(block_noise, "reference_noise",
                        lambda corner, shared: given.setdefault("reference", shared) and 2)
    corner = edge_corner(tmp_path)
    assert block_noise.edge_noise(corner) == (1, 2)
    assert len(decks.runs) == 1
    name, body, save = decks.runs[0]
    assert name == "detector_0_edge"
    assert body == block_noise.edge_body(block_noise.FB_LEAD)
    _, detector_saved = block_noise.detector_vectors(corner)
    _, reference_saved = block_noise.reference_vectors(corner)
    assert set(save) == set(detector_saved.values()) | set(reference_saved.values())
    assert {"v(xpd.dap)", "v(xpd.dan)", "v(ref_in)", "v(refp)"} <= set(save)
    assert given["detector"] is given["reference"]
