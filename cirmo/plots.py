# ----------------------------------------------------------------------------
# plots.py : lock-transient plot of the loop runs
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

WIDTH  = 6.4    # inches at 100 dpi, 640 x 400 px
HEIGHT = 4.0
DPI    = 100


def finish(figure, axes, xlabel, ylabel, title, path, legend):
    """Labels, grid and legend, then the PNG at path."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(loc=legend, fontsize="small")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=DPI)
    return path


def lock_transient(errors, path, title, limit=10e-12):
    """Edge error in ps against reference cycle, with the lock band, as a PNG.

    errors is the EdgeErrors of measure.injected_errors or a plain sequence
    of e_k in seconds, taken as cycles 0, 1, 2 and so on.
    """
    refs = getattr(errors, "refs", None)
    values = np.asarray(getattr(errors, "errors", errors), dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("lock_transient needs a non-empty, finite list of edge errors")

    # Refuse errors already scaled to ps, because an edge error of a microsecond
    # cannot come from a loop run and the plot would only show one flat line.
    if np.max(np.abs(values)) > 1e-6:
        raise ValueError("lock_transient takes edge errors in seconds")

    refs = np.arange(values.size) if refs is None else np.asarray(refs)
    if refs.shape != values.shape:
        raise ValueError(f"{refs.size} cycles for {values.size} edge errors")

    # Use the Figure class alone so that no pyplot state is shared between runs.
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes = figure.add_subplot()
    band = limit * 1e12
    axes.axhspan(-band, band, color="tab:green", alpha=0.15, label=f"lock band ±{band:g} ps")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.plot(refs, values * 1e12, marker=".", markersize=4, linewidth=1.0, label="e_k")

    return finish(figure, axes, "reference cycle", "injected-edge error (ps)", title, path,
                  "upper right")


def log_bins(f, density, per_decade=20):
    """Mean density in bins of equal width on a log axis, empty bins left out."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]) + 1e-9,
                        int(np.ceil(np.log10(f[-1] / f[0]) * per_decade)) + 1)
    index = np.digitize(f, edges) - 1
    centres, means = [], []
    for bin_index in np.unique(index):
        chosen = index == bin_index
        centres.append(np.exp(np.mean(np.log(f[chosen]))))
        means.append(density[chosen].mean())
    return np.array(centres), np.array(means)


def phase_noise(f, spectra, carrier, path, title, low=10e3, high=125e6):
    """Single-sideband phase noise of each source's jitter density, dBc/Hz against offset."""
    f = np.asarray(f, dtype=float)
    inside = (f >= low) & (f <= high)
    if not inside.any() or not spectra:
        raise ValueError("phase_noise needs densities with bins from 10 kHz to 125 MHz")
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes = figure.add_subplot()
    for name, density in spectra.items():
        density = np.asarray(density, dtype=float)
        if density.shape != f.shape or not np.all(np.isfinite(density)):
            raise ValueError(f"density of {name} does not match its frequencies")
        centres, means = log_bins(f[inside], density[inside])
        level = 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(means, 1e-60) / 2)
        axes.semilogx(centres, level, linewidth=1.0, label=name)
    return finish(figure, axes, "offset frequency (Hz)", "L(f) (dBc/Hz)", title, path,
                  "lower left")


def agreement(measured, modelled, path, title, label="transistors"):
    """Injected-edge error of a run on the core and of the model, one point a cycle."""
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes = figure.add_subplot()
    for name, (cycles, values) in ((label, measured), ("model", modelled)):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)) or np.max(np.abs(values)) > 1e-6:
            raise ValueError(f"agreement needs finite {name} errors in seconds")
        axes.plot(cycles, values * 1e12, marker=".", markersize=4, linewidth=1.0, label=name)
    axes.axhline(0, color="grey", linewidth=0.6)
    return finish(figure, axes, "reference cycle", "injected-edge error (ps)", title, path,
                  "upper right")
