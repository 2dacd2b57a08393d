# ----------------------------------------------------------------------------
# checks.py : input checks shared by the measurements
# ----------------------------------------------------------------------------
import numpy as np


def finite(values, name, least=1):
    """A 1-D float array of at least `least` finite values; anything else fails."""
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} must be a 1-D array of at least {least} values, "
                         f"got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def increasing(values, name, least=1):
    array = finite(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array
