# ----------------------------------------------------------------------------
# checks.py : input checks shared by the measurements
# ----------------------------------------------------------------------------
import tomllib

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


def named_cases(path, record, kinds):
    """The [[case]] entries of a TOML file as records of a NamedTuple type.

    An unreadable file, no entry, an unknown field or kind, a missing field
    and a repeated name each fail."""
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    entries = data.get("case")
    if not entries:
        raise ValueError(f"{path} holds no [[case]]")
    cases = []
    for entry in entries:
        unknown = set(entry) - set(record._fields)
        if unknown:
            raise ValueError(f"case {entry.get('name')}: unknown fields {sorted(unknown)}")
        try:
            case = record(**entry)
        except TypeError as error:
            raise ValueError(f"case {entry.get('name')}: {error}") from None
        if case.kind not in kinds:
            raise ValueError(f"case {case.name}: unknown kind {case.kind}")
        cases.append(case)
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names repeat")
    return cases
