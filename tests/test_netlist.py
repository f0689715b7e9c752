# ==================================================================
# test_netlist.py  Schematic netlists with every size a number
# ==================================================================
import pytest

from pangem import cells
from pangem.params import ParameterError


def test_sizes_of_the_quad_unit():
    sizes = cells.sizes(cells.nfet_unit("nfet_quad_unit"))
    assert sizes["unit_width"] == 40.0
    assert sizes["unit_fingers"] == 8
    assert sizes["length"] == 0.15
    assert sizes["unit_drain_area"] == pytest.approx(4 * 5.0 * 0.28)
    assert sizes["unit_source_area"] == pytest.approx(5 * 5.0 * 0.28)


def test_names_become_numbers():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=length W=width_total nf=4\n+ m=multiplier\n"
    resolved = cells.resolve(text, {"length": 0.18, "width_total": 20.0, "multiplier": 2})
    assert "L=0.18 W=20.0 nf=4" in resolved
    assert "m=2" in resolved


def test_a_size_left_as_a_name_fails():
    with pytest.raises(ParameterError, match="W=width_total is not a number"):
        cells.resolve("XM1 d g s b nfet L=0.15 W=width_total\n", {"length": 0.15})


def test_xschem_netlist_of_the_large_device(tmp_path):
    target = tmp_path / "nfet_large.spice"
    cells.write_netlist("nfet_large", target)
    text = target.read_text()
    assert ".subckt nfet_large d g s b" in text
    assert "L=0.18 W=120.0 nf=24" in text
    assert "m=2" in text
