# ==================================================================
# test_design.py  Passive values and bench timing by hand
# ==================================================================

import pytest

from pangem import analysis, cells, design
from pangem.analysis import AnalysisError

from conftest import CASES


def test_load_resistor_against_the_simulated_operating_point():
    # runs/analytic_gain.md reads RL = 577 ohm at tt from the drop over the load current.
    # By hand: 345.83 / (1.409 + 0.1558) + 325 x (1.3 + 0.247) / 1.409 = 221.0 + 356.8 ohm
    assert design.res_high_po(1.41, 1.3) == pytest.approx(577.8, abs=0.5)
    assert design.res_high_po(1.41, 1.3) == pytest.approx(577.0, rel=0.01)


def test_narrow_resistor_by_hand():
    # weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615 um
    weff = 0.35 - 0.001 - 0.0672 * 0.34
    expected = 345.8312 / (weff + 0.1558) + 370.0 * 8.247 / weff
    assert design.res_high_po(0.35, 8.0, "high") == pytest.approx(expected, rel=1e-9)


def test_bias_time_constant_and_settling():
    built, _ = cells.primitive("mixer")
    tau = design.bias_time_constant(built["sizes"])
    # Rb about 10.1 kohm, Cc 7.92 pF at the high corner, Cgg 0.77 pF
    assert tau == pytest.approx(10.07e3 * (7.92e-12 + 0.771e-12), rel=0.02)
    assert tau <= 100e-9
    settle = design.settle_time(built["sizes"])
    assert settle >= 7 * tau
    assert settle * 45e6 == pytest.approx(round(settle * 45e6), abs=1e-9)


def test_bench_parameters_are_read_back(tmp_path):
    built, _ = cells.primitive("mixer")
    path = tmp_path / "mixer_bench.spice"
    path.write_text(design.bench_parameters(built))
    values = analysis.bench_parameters(path)
    assert values["vcm"] == 1.05
    assert values["tstop"] == pytest.approx(values["tsettle"] + 2 * 4 / 45e6, rel=1e-5)
    assert values["tstep"] <= 1 / (64 * 905e6) * (1 + 1e-5)


def test_missing_or_garbled_bench_parameters_fail(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        analysis.bench_parameters(tmp_path / "mixer_bench.spice")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.bench_parameters(CASES / "bench" / "garbled.spice")


def test_a_size_that_is_no_positive_number_fails():
    with pytest.raises(cells.ParameterError, match="gm_width must be a positive number"):
        cells.primitive("block_bad_size", CASES)
