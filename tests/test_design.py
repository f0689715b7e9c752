# ==================================================================
# test_design.py  Passive values and bench timing against the kit
# ==================================================================

from pathlib import Path

import pytest

from pangem import analysis, cells, design
from pangem.analysis import AnalysisError

from conftest import CASES

# The mixer's sizes and bias, written out so that the figures below stay fixed
SIZES = {"bias_width": 0.35, "bias_length": 8.0, "couple_side": 60.0, "gm_width": 306.0, "gm_length": 0.3}
BLOCK = {"sizes": SIZES, "ibias_ua": 50.0, "lo_common_mode": 1.05, "lo_amplitude": 0.2}


# ------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------

# Kit values, paths relative to $PDK_ROOT, for the low, nominal and high passive corners
#   sky130A/libs.tech/combined/continuous/parameters_res_{low,nom,high}.spice
#     sw_sky130_fd_pr__res_high_po_rs   277, 325, 370 ohm/sq body
#     sw_poly_head_res                  0.875, 1, 1.125 times the head
#   sky130A/libs.tech/combined/continuous/models_resistors.spice
#     rhead_ps = 345.8312 ohm/sq over weff + 0.1558, body over leff / weff, leff = l + 0.247
#   sky130A/libs.tech/combined/continuous/parameters_cap_{low,nom,high}.spice
#     sw_cap_mim_ca                     1.78, 2.00, 2.23 fF/um2
#     sw_cap_mim_dw                     0.055, 0.150, 0.245 um added to each side
#
# Load, 1.41 x 1.3 um, weff = 1.409 um
#   low      302.6 / 1.5648 + 277 x 1.547 / 1.409 = 193.38 + 304.13 = 497.51 ohm
#   typical  345.8 / 1.5648 + 325 x 1.547 / 1.409 = 221.01 + 356.83 = 577.84 ohm
#   high     389.1 / 1.5648 + 370 x 1.547 / 1.409 = 248.63 + 406.24 = 654.87 ohm
# Gate bias, 0.35 x 8 um, weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615 um
#   low      302.6 / 0.48195 + 277 x 8.247 / 0.32615 =  627.87 + 7004.16 =  7632.02 ohm
#   typical  345.8 / 0.48195 + 325 x 8.247 / 0.32615 =  717.56 + 8217.87 =  8935.43 ohm
#   high     389.1 / 0.48195 + 370 x 8.247 / 0.32615 =  807.26 + 9355.73 = 10162.99 ohm
# An ngspice op of each lone resistor on the kit's models at 30 C read the same to 0.01 ohm.

@pytest.mark.parametrize("width, length, corner, expected", [
    (1.41, 1.3, "low", 497.51), (1.41, 1.3, "typical", 577.84), (1.41, 1.3, "high", 654.87),
    (0.35, 8.0, "low", 7632.02), (0.35, 8.0, "typical", 8935.43), (0.35, 8.0, "high", 10162.99),
])
def test_res_high_po_against_the_kit(width, length, corner, expected):
    assert design.res_high_po(width, length, corner) == pytest.approx(expected, rel=2e-5)


def test_a_swapped_width_and_length_reads_apart():
    # 1.3 x 1.41 um reads 652.29 ohm at the typical corner, 12.9% over the load
    assert design.res_high_po(1.3, 1.41) == pytest.approx(652.29, rel=2e-5)


# Coupling capacitor, 60 um square, and bias decoupling, 20 um square
#   low      1.78 fF x 60.055^2 = 6.4198 pF    1.78 fF x 20.055^2 = 0.71592 pF
#   typical  2.00 fF x 60.150^2 = 7.2360 pF    2.00 fF x 20.150^2 = 0.81204 pF
#   high     2.23 fF x 60.245^2 = 8.0937 pF    2.23 fF x 20.245^2 = 0.91399 pF

@pytest.mark.parametrize("side, corner, picofarads", [
    (60.0, "low", 6.4198), (60.0, "typical", 7.2360), (60.0, "high", 8.0937),
    (20.0, "low", 0.71592), (20.0, "typical", 0.81204), (20.0, "high", 0.91399),
])
def test_mim_against_the_kit(side, corner, picofarads):
    assert design.mim(side, corner) * 1e12 == pytest.approx(picofarads, rel=1e-4)


# ------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------

# Cgg is taken as Cox W L, with toxe = 4.148 nm and epsrox = 3.9 of
# sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice:
#   3.9 x 8.854e-12 / 4.148e-9 = 8.3246 fF/um2, times 306 x 0.3 um = 0.76420 pF

def test_gate_capacitance():
    assert design.gate_capacitance(SIZES) * 1e12 == pytest.approx(0.76420, rel=1e-4)


def read_parameters(text):
    values = {}
    for line in text.splitlines():
        name, value = line.removeprefix(".param ").split("=")
        values[name] = float(value)
    return values


def test_bench_parameters_are_read_back():
    # tstep is 32 points in a period of the 905 MHz tone, 34.530 ps
    values = read_parameters(design.bench_parameters(BLOCK))
    assert values["vcm"] == 1.05
    assert values["vlo"] == 0.2
    assert values["ibias"] * 1e6 == pytest.approx(50.0, rel=1e-9)
    assert values["tstep"] * 1e12 == pytest.approx(34.5304, rel=1e-5)
    assert (values["frf"], values["flo"], values["fif"], values["ftone"]) == (900e6, 855e6, 45e6, 905e6)
    assert values["settle_constants"] == 3
    assert (values["bias_width"], values["bias_length"], values["couple_side"]) == (0.35, 8.0, 60.0)
    assert values["gate_capacitance"] * 1e12 == pytest.approx(0.76420, rel=1e-4)
    assert not {"tsettle", "tstop", "twindow", "tau_bias"} & set(values)
    # each signed-off bench at its own step: 16 points in the period is 69.061 ps
    assert values["conversion_tstep"] * 1e12 == pytest.approx(69.0608, rel=1e-5)
    assert values["twotone_tstep"] * 1e12 == pytest.approx(34.5304, rel=1e-5)
    assert {values[f"{bench}_settle_constants"] for bench in design.BENCH_TIMING} == {2}


@pytest.mark.parametrize("bench", sorted(design.BENCH_TIMING))
def test_each_timed_deck_takes_its_own_step_and_settling(bench):
    deck = Path(f"benches/{bench}.sp").read_text()
    assert f".param tstep={{{bench}_tstep}}" in deck
    assert f".param settle_constants={{{bench}_settle_constants}}" in deck


def test_the_parameters_that_the_studies_read_back(tmp_path):
    path = tmp_path / "mixer_bench.spice"
    path.write_text(design.bench_parameters(BLOCK))
    values = analysis.bench_parameters(path)
    assert values["vlo"] == 0.2 and values["settle_constants"] == 3
    with pytest.raises(AnalysisError, match="missing"):
        analysis.bench_parameters(tmp_path / "none.spice")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.bench_parameters(CASES / "bench" / "garbled.spice")


def test_a_block_short_of_a_size_writes_no_parameters():
    sizes = {name: value for name, value in SIZES.items() if name != "gm_length"}
    with pytest.raises(KeyError, match="gm_length"):
        design.bench_parameters({**BLOCK, "sizes": sizes})


def test_a_size_that_is_no_positive_number_fails():
    with pytest.raises(cells.ParameterError, match="gm_width must be a positive number"):
        cells.primitive("block_bad_size", CASES)
