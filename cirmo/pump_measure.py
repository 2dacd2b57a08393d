# ----------------------------------------------------------------------------
# pump_measure.py : charge pump packet, drift and mismatch figures
# ----------------------------------------------------------------------------
import numpy as np

from cirmo.spice import SimulationError


# ----------------------------------------------------------------------------
# Samples and packets
# ----------------------------------------------------------------------------

def samples(time, vfine, cycles, ref_period, sample_time):
    """vfine at sample_time into each of the first cycles reference cycles."""
    if time is None or vfine is None:
        raise ValueError("time or vfine is missing")
    time = np.asarray(time, dtype=float)
    vfine = np.asarray(vfine, dtype=float)
    if time.ndim != 1 or time.size < 2 or vfine.shape != time.shape:
        raise ValueError(f"time and vfine have shapes {time.shape} and {vfine.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vfine))):
        raise ValueError("time or vfine holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if cycles < 1:
        raise ValueError(f"{cycles} cycles leave nothing to sample")
    times = np.arange(cycles) * ref_period + sample_time
    if times[-1] > time[-1]:
        raise SimulationError("run ended before the last sample")
    return np.interp(times, time, vfine)


def packets(level, marks, tail_start, drift_refs, tail_refs):
    """Mean step per packet for each (gear, direction), the drift per cycle with
    the pump disabled from the start, and the tail of the last packet.

    level holds one sample a reference cycle. marks lists (cycle, gear,
    direction) of every measured packet. The drift is taken from cycles 1 to
    1 + drift_refs and the tail from cycle tail_start + 1 on. The leakage drift
    of the same level is taken off every step, so that a packet holds only the
    charge of its firing; the drift is reported apart.
    """
    if level is None or marks is None:
        raise ValueError("samples or packet marks are missing")
    level = np.asarray(level, dtype=float)
    if level.ndim != 1 or not np.all(np.isfinite(level)):
        raise ValueError("samples must be a finite 1-D array")
    if not marks:
        raise ValueError("no packet is marked")
    if drift_refs < 1:
        raise ValueError(f"a drift over {drift_refs} cycles has no value")
    last = max(1 + drift_refs, tail_start + 1 + tail_refs,
               max(index for index, _, _ in marks) + 1)
    if last >= level.size:
        raise ValueError(f"{level.size} samples do not reach cycle {last}")

    drift = (level[1 + drift_refs] - level[1]) / drift_refs
    steps = {}
    for index, gear, direction in marks:
        if direction not in ("up", "down"):
            raise ValueError(f"packet direction {direction!r} is neither up nor down")
        steps.setdefault((gear, direction), []).append(level[index + 1] - level[index] - drift)
    sizes = {key: float(np.mean(values)) for key, values in steps.items()}

    # a zero step fails in either direction
    for (gear, direction), size in sizes.items():
        if size == 0 or (size > 0) != (direction == "up"):
            raise SimulationError(f"{gear} {direction} packet moved vfine by "
                                  f"{size * 1e3:.4f} mV")
    tail = level[tail_start + 1 + tail_refs] - level[tail_start + 1] - drift * tail_refs
    return sizes, drift, tail


def steps(level, indices, drift):
    """Step of vfine over each listed cycle, less the drift per cycle.

    Unlike packets, a step of either sign or none is kept, for a figure to judge."""
    if level is None or indices is None:
        raise ValueError("samples or cycles are missing")
    level = np.asarray(level, dtype=float)
    if level.ndim != 1 or not np.all(np.isfinite(level)):
        raise ValueError("samples must be a finite 1-D array")
    if not np.isfinite(drift):
        raise ValueError(f"drift {drift} has no value")
    indices = list(indices)
    if not indices:
        raise ValueError("no cycle is listed")
    if min(indices) < 0 or max(indices) + 1 >= level.size:
        raise ValueError(f"{level.size} samples do not hold cycles {min(indices)} to "
                         f"{max(indices) + 1}")
    return [float(level[index + 1] - level[index] - drift) for index in indices]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _size(sizes, gear, direction):
    if (gear, direction) not in sizes:
        raise ValueError(f"no {gear} {direction} packet")
    value = sizes[(gear, direction)]
    if not np.isfinite(value) or value == 0:
        raise ValueError(f"{gear} {direction} packet has no value, got {value}")
    return value


def mean_packet(sizes, gear):
    """Mean magnitude of the up and down packets of one gear."""
    return (abs(_size(sizes, gear, "up")) + abs(_size(sizes, gear, "down"))) / 2


def mismatch_pct(up, down):
    """Difference of the up and down packet magnitudes, as a share of their mean."""
    up, down = abs(up), abs(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up + down == 0:
        raise ValueError(f"packets {up} and {down} give no mismatch")
    return abs(up - down) / ((up + down) / 2) * 100


def worst_mismatch(size_sets, gears):
    """Largest up/down mismatch over every level and the given gears."""
    values = [mismatch_pct(_size(sizes, gear, "up"), _size(sizes, gear, "down"))
              for sizes in size_sets for gear in gears]
    if not values:
        raise ValueError("no packet sizes")
    return max(values)


def worst_spread(size_sets, middle):
    """Largest departure of a packet from its size at the middle level, in percent."""
    if not middle:
        raise ValueError("no packet sizes at the middle level")
    values = [abs(abs(_size(sizes, *key)) / abs(_size(middle, *key)) - 1) * 100
              for sizes in size_sets for key in middle]
    if not values:
        raise ValueError("no packet sizes")
    return max(values)


def worst_drift(drifts):
    """Largest drift magnitude over the levels."""
    values = [abs(value) for value in drifts]
    if not values or not np.all(np.isfinite(values)):
        raise ValueError(f"drifts {values} hold no usable value")
    return max(values)


def request_ratios(requests, sizes, gear="acq"):
    """Mean step of each direction's request cycles, taken positive in the
    requested direction, over the magnitude of that direction's packet of a gear.

    requests maps 'up' and 'down' to their steps. A step against the request
    gives a negative ratio and no step gives 0."""
    ratios = {}
    for direction, sign in (("up", 1), ("down", -1)):
        values = requests.get(direction) if requests else None
        if not values:
            raise ValueError(f"no {direction} request step")
        mean = float(np.mean(values))
        if not np.isfinite(mean):
            raise ValueError(f"{direction} request steps {values} have no mean")
        ratios[direction] = sign * mean / abs(_size(sizes, gear, direction))
    return ratios


def request_ratio(requests, sizes, gear="acq"):
    """The lesser of the up and down request ratios."""
    return min(request_ratios(requests, sizes, gear).values())
