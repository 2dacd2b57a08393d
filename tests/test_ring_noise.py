# ----------------------------------------------------------------------------
# test_ring_noise.py : known answers for the ring jitter estimate
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import ring_noise
from cirmo.ring_noise import Kick
from cirmo.spice import SimulationError

PS    = 1e-12
T     = 250 * PS
FIRST = 0.2e-9           # first I rising crossing
GRID  = np.arange(ring_noise.PHASES) / ring_noise.PHASES


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def i_edges(periods=90):
    return FIRST + np.arange(periods) * T


def crossings(periods=90):
    """Quadrature crossings of a steady ring, four a period."""
    return FIRST + np.arange(4 * periods) * T / 4


def kicked_crossings(reference, kicks, shifts, ringing=(0.4, -0.3)):
    """Reference crossings moved by each kick's shift from the kick on, the
    crossings of the half period after a kick disturbed by the given shares of
    its shift."""
    moved = reference.copy()
    for kick, shift in zip(kicks, shifts):
        after = np.flatnonzero(reference > kick.time)
        moved[after] += shift
        for index, share in zip(after, ringing):
            moved[index] += share * shift
    return moved


# ----------------------------------------------------------------------------
# Kick schedule
# ----------------------------------------------------------------------------

def test_kick_plan_places_grid_phases_and_leaves_recovery():
    kicks, end = ring_noise.kick_plan(i_edges())
    assert len(kicks) == len(ring_noise.KICK_ORDER)
    for kick, (node, grid, scale) in zip(kicks, ring_noise.KICK_ORDER):
        phase = ((kick.time - FIRST) / T) % 1
        assert phase == pytest.approx(grid / ring_noise.PHASES, abs=1e-9)
        assert kick.node == node
        assert abs(kick.charge) == pytest.approx(scale * ring_noise.KICK_CHARGE, rel=1e-9, abs=0)
    times = np.array([kick.time for kick in kicks])
    least = (ring_noise.RECOVERY + 1) * T + ring_noise.KICK_WIDTH
    assert np.all(np.diff(times) >= least - 1e-18)
    assert end >= times[-1] + least - 1e-18
    assert times[0] >= ring_noise.FIRST_WINDOW + T
    charged = [kick.charge for kick in kicks if kick.node]
    assert all(a * b < 0 for a, b in zip(charged, charged[1:]))
    assert [kick.charge for kick in kicks if not kick.node] == [0.0]


def test_kick_plan_covers_every_grid_phase_of_each_stage():
    kicks, _ = ring_noise.kick_plan(i_edges())
    for plus, minus in ring_noise.STAGES:
        phases = {kick.grid for kick in kicks if kick.node == plus}
        mirrored = {(kick.grid + ring_noise.PHASES // 2) % ring_noise.PHASES
                    for kick in kicks if kick.node == minus}
        assert phases | mirrored == set(range(ring_noise.PHASES))


def test_kick_plan_fails_on_a_short_or_garbled_reference():
    with pytest.raises(SimulationError):
        ring_noise.kick_plan(i_edges(20))
    with pytest.raises(ValueError):
        ring_noise.kick_plan(np.array([FIRST, np.nan, FIRST + 2 * T]))
    with pytest.raises(ValueError):
        ring_noise.kick_plan(i_edges()[::-1])


def test_run_length_holds_the_plan_wherever_the_edges_fall():
    for start in np.linspace(0, T, 9):
        stop = ring_noise.run_length(T)
        _, end = ring_noise.kick_plan(start + np.arange(200) * T)
        assert end <= stop < end + 2.5 * T


def test_linearity_kicks_mirror_a_regular_kick_of_their_stage():
    regular = {ring_noise._frame(node, grid) for node, grid, scale in ring_noise.KICK_ORDER
               if scale == 1}
    scaled = [(node, grid) for node, grid, scale in ring_noise.KICK_ORDER if node and scale != 1]
    assert len(scaled) == 2
    for node, grid in scaled:
        assert ring_noise._frame(node, grid) in regular


def test_kick_sources_carry_the_charge_into_the_node():
    kicks = [Kick(2e-9, "p1", 40e-18, 0, 1), Kick(3e-9, "p1", -80e-18, 6, 2),
             Kick(2.5e-9, "n2", 40e-18, 3, 1), Kick(3.5e-9, None, 0.0, 11, 0)]
    text = ring_noise.kick_sources(kicks)
    lines = {line.split()[2]: line for line in text.splitlines()}
    assert set(lines) == {"p1", "n2"}
    assert lines["p1"].startswith("Ikick_p1 0 p1 pwl(")
    values = np.array(lines["p1"].split("(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    charge_first = np.trapezoid(values[:4, 1], values[:4, 0])
    charge_both = np.trapezoid(values[:7, 1], values[:7, 0])
    assert charge_first == pytest.approx(40e-18, rel=1e-6, abs=0)
    assert charge_both - charge_first == pytest.approx(-80e-18, rel=1e-6, abs=0)
    # the empty slot keeps its breakpoints on the first node's source, with no charge
    assert values[-3:, 0] == pytest.approx([3.498e-9, 3.5e-9, 3.502e-9], rel=1e-9, abs=0)
    assert np.all(values[-3:, 1] == 0)


# ----------------------------------------------------------------------------
# Edge shifts
# ----------------------------------------------------------------------------

def planned():
    kicks, end = ring_noise.kick_plan(i_edges())
    slots = [kick.time for kick in kicks]
    rng = np.random.default_rng(5)
    shifts = np.where([kick.node for kick in kicks], rng.uniform(-300, 300, len(kicks)), 0) * 1e-15
    return kicks, slots, end, shifts


def test_edge_shifts_recover_known_shifts_of_both_signs():
    kicks, slots, end, shifts = planned()
    reference = crossings()
    kicked = kicked_crossings(reference, kicks, shifts)
    offsets, found = ring_noise.edge_shifts(reference, kicked, slots, end, T)
    assert found == pytest.approx(shifts, abs=1e-21)
    assert offsets == pytest.approx(np.concatenate(([0.0], np.cumsum(shifts)[:-1])), abs=1e-21)
    assert np.any(found > 0) and np.any(found < 0)


def test_edge_shifts_take_the_offset_ahead_of_the_first_kick():
    kicks, slots, end, shifts = planned()
    reference = crossings()
    kicked = kicked_crossings(reference, kicks, shifts) + 7e-15
    offsets, found = ring_noise.edge_shifts(reference, kicked, slots, end, T)
    assert offsets[0] == pytest.approx(7e-15, abs=1e-21)
    assert found == pytest.approx(shifts, abs=1e-21)


def test_edge_shifts_fail_when_a_window_meets_the_recovery():
    kicks, slots, end, shifts = planned()
    reference = crossings()
    kicked = kicked_crossings(reference, kicks, shifts)
    crowded = list(slots)
    crowded[5] = crowded[4] + 1.2 * T
    with pytest.raises(SimulationError):
        ring_noise.edge_shifts(reference, kicked, crowded, end, T)


def test_edge_shifts_fail_on_missing_or_garbled_crossings():
    kicks, slots, end, shifts = planned()
    reference = crossings()
    kicked = kicked_crossings(reference, kicks, shifts)
    with pytest.raises(SimulationError):
        ring_noise.edge_shifts(reference, kicked[:150], slots, end, T)
    with pytest.raises(SimulationError):
        ring_noise.edge_shifts(reference[reference < 5e-9], kicked, slots, end, T)
    skipped = np.delete(kicked, 100)
    with pytest.raises(SimulationError):
        ring_noise.edge_shifts(reference, skipped, slots, end, T)
    garbled = kicked.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        ring_noise.edge_shifts(reference, garbled, slots, end, T)
    with pytest.raises(ValueError):
        ring_noise.edge_shifts(reference, kicked, slots, end, 0.0)


def test_quadrature_crossings_need_every_node():
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(p1)": time, "v(n1)": time, "v(p2)": time}
    with pytest.raises(SimulationError):
        ring_noise.quadrature_crossings(data, "run")


def test_kick_steps_read_the_step_against_the_swing():
    time = np.linspace(0, 3e-9, 3001)
    swing = 0.5
    reference = {"time": time, "v(p1)": 0.2 + swing / 2 * (1 + np.sin(2 * np.pi * time / T))}
    step = 4e-3
    kick = Kick(2e-9, "p1", 40e-18, 0, 1)
    moved = reference["v(p1)"] + step * np.clip((time - kick.time + 2 * PS) / (4 * PS), 0, 1)
    share = ring_noise.kick_steps(reference, {"time": time, "v(p1)": moved}, [kick])
    assert share == pytest.approx(step / swing, rel=1e-3, abs=0)


def test_kick_steps_pick_the_largest_step_in_either_order():
    time = np.linspace(0, 3e-9, 3001)
    reference = {"time": time, "v(p1)": 0.2 + 0.25 * (1 + np.sin(2 * np.pi * time / T)),
                 "v(n2)": 0.2 + 0.25 * (1 - np.sin(2 * np.pi * time / T))}
    kicks = [Kick(1.5e-9, "p1", 40e-18, 0, 1), Kick(2.5e-9, "n2", -40e-18, 4, 1)]
    kicked = {"time": time}
    for kick, step in zip(kicks, (2e-3, -6e-3)):
        key = f"v({kick.node})"
        kicked[key] = reference[key] + step * np.clip((time - kick.time + 2 * PS) / (4 * PS), 0, 1)
    for order in (kicks, kicks[::-1]):
        share = ring_noise.kick_steps(reference, kicked, order)
        assert share == pytest.approx(6e-3 / 0.5, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Samples and linearity
# ----------------------------------------------------------------------------

def test_node_samples_mirror_the_pair_and_correct_for_the_lag():
    kicks, offsets, shifts = [], [], []
    lag = 1.5 * PS
    for node, grid, scale in ring_noise.KICK_ORDER:
        charge = scale * ring_noise.KICK_CHARGE if node else 0.0
        kicks.append(Kick(0.0, node, charge, grid, scale))
        offsets.append(lag)
        # h of p1 is 1e4 (1 + grid / 100), that of n1 2e4 (1 + grid / 100); the
        # linearity kick reads ten times more, so it would show if it were used
        size = {"p1": 1e4, "n1": 2e4}.get(node, 3e4) * (1 + grid / 100)
        shifts.append(size * charge * (10 if scale == 2 else 1) if node else 0.0)
    phases, values = ring_noise.node_samples(kicks, offsets, shifts, T)
    for node in ring_noise.NODES:
        assert phases[node].size == ring_noise.PHASES
        assert np.all(np.diff(phases[node]) > 0)
    p1 = dict(zip(np.round(phases["p1"], 6), values["p1"]))
    n1 = dict(zip(np.round(phases["n1"], 6), values["n1"]))
    lagged = round(4 / ring_noise.PHASES - lag / T, 6)
    assert p1[lagged] == pytest.approx(1.04e4, rel=1e-9, abs=0)
    # n1 kicked at grid 1 gives p1 at grid 7, p1 kicked at grid 4 gives n1 at grid 10
    assert p1[round(7 / ring_noise.PHASES - lag / T, 6)] == pytest.approx(2.02e4, rel=1e-9, abs=0)
    assert n1[round(10 / ring_noise.PHASES - lag / T, 6)] == pytest.approx(1.04e4, rel=1e-9, abs=0)
    assert max(np.max(np.abs(v)) for v in values.values()) < 4e4


def test_node_samples_fail_without_the_whole_grid():
    kicks = [Kick(0.0, "p1", 1e-17, grid, 1) for grid in range(0, 12, 2)]
    with pytest.raises(SimulationError):
        ring_noise.node_samples(kicks, [0.0] * 6, [1e-13] * 6, T)


def test_linearity_compares_scaled_kicks_with_their_regular_mirror():
    kicks = [Kick(0.0, "p1", 40e-18, 6, 1), Kick(1.0, "n1", -40e-18, 3, 1),
             Kick(2.0, "n1", -80e-18, 0, 2)]
    shifts = [400e-15, 100e-15, -880e-15]
    assert ring_noise.linearity(kicks, shifts) == pytest.approx((1.1,), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        ring_noise.linearity(kicks[:2], shifts[:2])
    unmatched = [Kick(0.0, "p1", 40e-18, 4, 1), Kick(2.0, "n1", -80e-18, 0, 2)]
    with pytest.raises(SimulationError):
        ring_noise.linearity(unmatched, [400e-15, -880e-15])


# ----------------------------------------------------------------------------
# Period integrals
# ----------------------------------------------------------------------------

def cosine(amplitude):
    return amplitude * np.cos(2 * np.pi * GRID)


def test_white_variance_of_known_sensitivity_and_noise():
    # h = a cos, S_w = s (1 + cos): int h^2 S_w / 2 over T is a^2 s T / 4
    a, s = 1.2e4, 2e-23
    phases = {"p1": GRID, "n1": GRID}
    values = {"p1": cosine(a), "n1": cosine(a)}
    white = {"p1": s * (1 + np.cos(2 * np.pi * GRID)), "n1": s * np.ones(GRID.size)}
    found = ring_noise.white_variance(phases, values, white, T)
    assert found == pytest.approx(a ** 2 * s * T / 4 + a ** 2 * s * T / 4, rel=1e-12, abs=0)
    single = ring_noise.white_variance({"p1": GRID}, {"p1": cosine(a)}, {"p1": white["p1"]}, T)
    assert single == pytest.approx(a ** 2 * s * T / 4, rel=1e-12, abs=0)


def test_white_variance_interpolates_noise_at_offset_phases():
    # S_w linear in phase between bias points is read exactly at the sample phases
    phases = (GRID + 0.25 / ring_noise.PHASES) % 1
    white = np.where(GRID < 0.5, 1.0, 3.0) * 1e-23
    found = ring_noise.white_variance({"p1": phases}, {"p1": np.ones(GRID.size)}, {"p1": white}, T)
    level = ring_noise.periodic_interp(white, phases)
    assert found == pytest.approx(T * np.mean(level) / 2, rel=1e-12, abs=0)
    assert level[0] == pytest.approx(1e-23, rel=1e-9, abs=0)
    assert level[5] == pytest.approx(1.5e-23, rel=1e-9, abs=0)
    assert level[-1] == pytest.approx(2.5e-23, rel=1e-9, abs=0)


def test_flicker_coefficient_of_a_steady_and_a_modulated_current():
    # a current steady over the cycle gives (int h)^2 K
    h, c = 3e3, 2e-9
    steady = ring_noise.flicker_coefficient({"p1": GRID}, {"p1": np.full(GRID.size, h)},
                                            {"d": {"p1": np.full(GRID.size, c)}}, T)
    assert steady == pytest.approx((h * T * c) ** 2, rel=1e-12, abs=0)
    # h = a cos with c (1 + cos): the integral is a c T / 2
    modulated = ring_noise.flicker_coefficient({"p1": GRID}, {"p1": cosine(1e4)},
                                               {"d": {"p1": c * (1 + np.cos(2 * np.pi * GRID))}}, T)
    assert modulated == pytest.approx((1e4 * c * T / 2) ** 2, rel=1e-12, abs=0)


def test_flicker_coefficient_adds_nodes_of_one_device_with_their_signs():
    phases = {"p1": GRID, "n1": GRID}
    values = {"p1": np.full(GRID.size, 2e3), "n1": np.full(GRID.size, 2e3)}
    c = np.full(GRID.size, 1e-9)
    same = ring_noise.flicker_coefficient(phases, values, {"d": {"p1": c, "n1": c}}, T)
    opposite = ring_noise.flicker_coefficient(phases, values, {"d": {"p1": c, "n1": -c}}, T)
    apart = ring_noise.flicker_coefficient(phases, values, {"a": {"p1": c}, "b": {"n1": c}}, T)
    assert same == pytest.approx(4 * (2e3 * 1e-9 * T) ** 2, rel=1e-12, abs=0)
    assert opposite == pytest.approx(0.0, abs=1e-40)
    assert apart == pytest.approx(same / 2, rel=1e-12, abs=0)


def test_correlation_variance_of_opposite_sensitivities():
    # h_n = -h_p with a steady cross-spectrum c: 2 int h_p h_n c / 2 is -a^2 c T / 2
    a, c = 1e4, 3e-24
    phases = {"p1": GRID, "n1": GRID}
    values = {"p1": cosine(a), "n1": -cosine(a)}
    cross = {("p1", "n1"): np.full(GRID.size, c)}
    found = ring_noise.correlation_variance(phases, values, cross, T)
    assert found == pytest.approx(-a ** 2 * c * T / 2, rel=1e-12, abs=0)


def test_trapezoid_weights_and_bad_phases():
    even = np.full(GRID.size, 1 / GRID.size)
    assert ring_noise.trapezoid_weights(GRID) == pytest.approx(even, rel=1e-9, abs=0)
    uneven = np.array([0.1, 0.2, 0.6])
    assert ring_noise.trapezoid_weights(uneven) == pytest.approx([0.3, 0.25, 0.45], rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        ring_noise.trapezoid_weights(np.array([0.1, 1.0]))
    with pytest.raises(ValueError):
        ring_noise.trapezoid_weights(np.array([0.1, 0.1]))
    with pytest.raises(ValueError):
        ring_noise.white_variance({"p1": GRID}, {"p1": cosine(1.0)}, {"p1": -np.ones(GRID.size)}, T)
    with pytest.raises(ValueError):
        ring_noise.period_integral(GRID, np.ones(GRID.size - 1), T)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def frequencies():
    return np.logspace(4, 10, 19)


def test_fit_psd_recovers_white_level_and_corner():
    f = frequencies()
    for white, corner in ((7e-24, 2.5e5), (3e-23, 4e3)):
        white_found, flicker = ring_noise.fit_psd(f, white * (1 + corner / f))
        assert white_found == pytest.approx(white, rel=1e-9, abs=0)
        assert flicker / white_found == pytest.approx(corner, rel=1e-9, abs=0)


def test_fit_psd_ignores_points_outside_the_band():
    f = frequencies()
    psd = 1e-23 * (1 + 1e5 / f)
    psd[f > 2e9] *= 3
    white, flicker = ring_noise.fit_psd(f, psd)
    assert white == pytest.approx(1e-23, rel=1e-9, abs=0)
    assert flicker == pytest.approx(1e-18, rel=1e-9, abs=0)


def test_fit_psd_fails_on_bad_spectra():
    f = frequencies()
    good = 1e-23 * (1 + 1e5 / f)
    with pytest.raises(SimulationError):
        ring_noise.fit_psd(f, 1e-23 * (1 + (1e5 / f) ** 2))
    negative = good.copy()
    negative[3] = -1e-24
    with pytest.raises(SimulationError):
        ring_noise.fit_psd(f, negative)
    garbled = good.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        ring_noise.fit_psd(f, garbled)
    with pytest.raises(ValueError):
        ring_noise.fit_psd(f[:-1], good)
    with pytest.raises(ValueError):
        ring_noise.fit_psd(None, good)


def test_device_flicker_reads_k_and_checks_the_slope():
    f = frequencies()
    k = 3e-19
    assert ring_noise.device_flicker(f, np.sqrt(k / f)) == pytest.approx(k, rel=1e-12, abs=0)
    rising = np.sqrt(k / f) * (1 + f / 1e5)
    with pytest.raises(SimulationError):
        ring_noise.device_flicker(f, rising)
    assert ring_noise.device_flicker(f, rising * 1e-10, least=1e-25) > 0
    with pytest.raises(SimulationError):
        ring_noise.device_flicker(f, -np.sqrt(k / f))


def test_cell_devices_reads_the_delay_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt inj_mux a b\nNx a b 0 0 nmos_rvt\n.ends inj_mux\n"
                       ".subckt delay_cell inp inn\nNip a b c d pmos_rvt\nCw1 a 0 1f\n"
                       "NBase t v 0 0 nmos_rvt\n.ends delay_cell\n")
    assert ring_noise.cell_devices(netlist) == ["nip", "nbase"]
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        ring_noise.cell_devices(empty)


def test_noise_deck_holds_the_nodes_and_sums_the_outputs():
    held = {name: 0.1 * index / len(ring_noise.HELD) for index, name in enumerate(ring_noise.HELD)}
    text = ring_noise.noise_deck(held, {"xring.xcell1.tail": 0.25}, ("p1", "n1"))
    assert "Hsense0 sum0 0 Vhp1 1" in text
    assert "Hsense1 out sum0 Vhn1 1" in text
    assert ".noise v(out) Vin" in text
    assert "klu" not in text.lower()
    assert f"Vhp2 p2 0 {held['p2']:.6f}" in text
    assert "v(xring.xcell1.tail)=0.250000" in text
    missing = dict(held)
    del missing["vbn"]
    with pytest.raises(ValueError):
        ring_noise.noise_deck(missing, {}, ("p1",))
    with pytest.raises(ValueError):
        ring_noise.noise_deck(held, {}, ("tail",))
