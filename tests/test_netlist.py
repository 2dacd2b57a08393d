# ----------------------------------------------------------------------------
# test_netlist.py : element values from a netlist
# ----------------------------------------------------------------------------
import pytest

from cirmo import netlist

TEXT = """* cells
.subckt other a b
R1 a b 7k
.ends other
.subckt lpf vfine vss
R1 vfine mid  {500*rscale}    $ note
C1 mid   vss  {2.2p*cscale}
C2 vfine vss  0.22p
.ends lpf
"""


def test_values_with_scales(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TEXT)
    params = {"rscale": 1.2, "cscale": 0.8}
    assert netlist.element_value(path, "lpf", "R1", params) == pytest.approx(600.0)
    assert netlist.element_value(path, "lpf", "C1", params) == pytest.approx(1.76e-12)
    assert netlist.element_value(path, "lpf", "C2", params) == pytest.approx(0.22e-12)
    assert netlist.element_value(path, "other", "R1", params) == pytest.approx(7e3)


def test_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TEXT.replace("0.22p", "0.22q"))
    with pytest.raises(ValueError):
        netlist.element_value(path, "lpf", "C2", {})
    with pytest.raises(ValueError):
        netlist.element_value(path, "lpf", "C3", {})
    with pytest.raises(ValueError):
        netlist.element_value(path, "lpf", "C1", {})
