# ----------------------------------------------------------------------------
# model.py : loop model fitted to the blocks at one corner
# ----------------------------------------------------------------------------
import sys

from cirmo import (block_noise, detector_fit, model, model_cases, netlist, plots, pumpdeck,
                   ring_law, ring_noise, spice, sweep)

TARGET_HZ = 4.0e9
PUMP_DELAY = 0.5e-9


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(corner):
    """Parameters of the model from the lean block runs of this corner.

    The injection is taken as ideal here (no transfer slope, no window shift),
    because its figures need the whole core, which the loop bench runs."""
    spent = {}
    since = sweep.child_cpu()

    def lap(part):
        nonlocal since
        spent[part] = sweep.child_cpu() - since
        since = sweep.child_cpu()

    law = ring_law.measure(corner)
    lap("ring_law")
    table = model.ring_table(lambda code, v: float(ring_law.frequency(law, code, v)))
    pump = pumpdeck.measure_packets(corner)
    lap("pump")
    trim_code, offset = detector_fit.offset_after_trim(corner)
    lap("detector_offset")

    partial = model.Parameters(
        corner=corner.name, ring_table=table, resistor=1.0, c_series=1.0, c_shunt=1.0,
        acquisition_up=1.0, acquisition_down=-1.0, tracking_up=1.0, tracking_down=-1.0,
        pump_delay=0.0, detector_offset=0.0, detector_noise=0.0, transfer_slope=0.0,
        injection_offset=0.0,
        window_shift=0.0, reference_jitter=0.0, ring_white=0.0, ring_flicker=0.0,
        fine_white=0.0, fine_flicker=0.0)
    code, vfine = model.tuning(partial, TARGET_HZ)
    ring = ring_noise.estimate(corner, code, vfine)
    lap("ring_noise")
    detector, reference = block_noise.edge_noise(corner)
    fine = block_noise.fine_noise(corner, vfine)
    lap("block_noise")

    params = {"rscale": corner.params["rscale"], "cscale": corner.params["cscale"],
              "cwire": corner.params["cwire"]}
    parameters = model.check(model.Parameters(
        corner=corner.name, ring_table=table,
        resistor=netlist.element_value(corner.netlist, "lpf", "R1", params),
        c_series=netlist.element_value(corner.netlist, "lpf", "C1", params),
        c_shunt=netlist.element_value(corner.netlist, "lpf", "C2", params),
        acquisition_up=pump.acquisition_up, acquisition_down=pump.acquisition_down,
        tracking_up=pump.tracking_up, tracking_down=pump.tracking_down,
        pump_delay=PUMP_DELAY, detector_offset=offset, detector_noise=detector.timing_noise,
        transfer_slope=0.0, injection_offset=0.0, window_shift=0.0,
        reference_jitter=reference.edge_jitter,
        ring_white=ring.white_jitter, ring_flicker=ring.flicker_coefficient,
        fine_white=fine.white, fine_flicker=fine.flicker))

    gain = (ring_law.frequency(law, code, vfine + 0.01)
            - ring_law.frequency(law, code, vfine - 0.01)) / 0.02
    spice.report({
        "ring_probes": law.probes, "ring_fit_error_pct": law.fit_error_pct,
        "code_4g0": code, "vfine_4g0": vfine, "kvco_mhz_per_v": gain / 1e6,
        "packet_acq_mv": pump.acquisition_up * 1e3, "packet_trk_mv": pump.tracking_up * 1e3,
        "trim_code": trim_code, "detector_offset_ps": offset * 1e12,
        "detector_noise_ps": detector.timing_noise * 1e12,
        "reference_jitter_ps": reference.edge_jitter * 1e12,
        "ring_period_jitter_fs": ring.white_jitter * 1e15, "ring_kicks": ring.kicks,
        "fine_noise_nv_rthz": fine.white ** 0.5 * 1e9, "fine_flicker_corner_hz": fine.corner_hz,
        **{f"cpu_{part}_s": seconds for part, seconds in spent.items()}})
    return parameters


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def jitter(corner, parameters):
    """Integrated jitter with every source, each source alone, and none (dither only)."""
    total, f, density = model.random_jitter(parameters, model_cases.JITTER_REF,
                                            model_cases.JITTER_REFS)
    spice.report({"rj_ps": total * 1e12})
    spectra = {"all sources": density}
    for source in model.SOURCES:
        value, _, alone = model.random_jitter(parameters, model_cases.JITTER_REF,
                                              model_cases.JITTER_REFS, sources=(source,))
        spectra[source] = alone
        spice.report({f"rj_{source}_ps": value * 1e12})
    quiet, _, _ = model.random_jitter(parameters, model_cases.JITTER_REF,
                                      model_cases.JITTER_REFS, sources=())
    spice.report({"dither_noiseless_ps": quiet * 1e12})
    plots.phase_noise(f, spectra, model.DIVIDE * model_cases.JITTER_REF,
                      corner.folder / "phase_noise.png",
                      f"model at {corner.name}, estimate from ISF and .noise")


def loop_bandwidth(parameters):
    values = []
    for ref in model_cases.BANDWIDTH_REFS:
        value, bound, _, _ = model.bandwidth(parameters, ref)
        if bound:
            print(f"model: at {ref / 1e6:.0f} MHz the tracking gain does not cross -3 dB "
                  f"inside the sweep, so the bandwidth is {bound} {value / 1e6:.3g} MHz",
                  file=sys.stderr, flush=True)
        spice.report({f"loop_bw_{ref / 1e6:.0f}_mhz": value / 1e6})
        values.append(value)
    spice.report({"loop_bw_mhz": model_cases.worst(values) / 1e6})


def cases(parameters):
    results = model_cases.run_cases(parameters, model_cases.read_cases())
    misses = [r for r in results if not r.passed]
    for result in results:
        state = "passed" if result.passed else "missed"
        print(f"model: case {result.case.name} {state}"
              + (f", {result.note}" if result.note else ""), file=sys.stderr, flush=True)
        spice.report({f"{result.case.name}_{name}": value
                      for name, value in result.figures.items()})
    figures, missing = model_cases.rows(results)
    for name, reason in missing.items():
        print(f"model: {name} is not printed, because {reason}", file=sys.stderr, flush=True)
    spice.report({**figures, "case_misses": len(misses)})


def main():
    corner = spice.corner_from_env()
    begin = sweep.child_cpu()
    parameters = fit(corner)
    model.write(parameters, corner.folder / "model_parameters.toml",
                f"written by the model bench's fit at corner {corner.name}, which make "
                "model-parameters copies into tests/cases")
    spice.report({"bench_cpu_s": sweep.child_cpu() - begin})
    jitter(corner, parameters)
    loop_bandwidth(parameters)
    cases(parameters)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
