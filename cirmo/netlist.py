# ----------------------------------------------------------------------------
# netlist.py : element values read from a cells netlist
# ----------------------------------------------------------------------------
import re
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def evaluate(text, params):
    """A value such as 2.2p, {500*rscale} or {cwire}, with params by name."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        value = 1.0
        for factor in text[1:-1].split("*"):
            factor = factor.strip()
            if factor.lower() in params:
                value *= params[factor.lower()]
            else:
                value *= number(factor)
        return value
    return number(text)


def element_value(path, subckt, element, params):
    """Value of one element of a subcircuit; a missing subcircuit or element fails."""
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and head == element.lower():
            if len(words) < 4:
                raise ValueError(f"{subckt}.{element} has no value in {path}")
            return evaluate(words[3], params)
    raise ValueError(f"{subckt}.{element} is not in {path}")
