# ==================================================================
# design.py  Passive values and bench timing of a block
# ==================================================================
"""Values from the kit's model equations (libs.tech/combined/continuous).

res_high_po: a head of 345.8312 ohm sq over weff + 0.1558 um, and a body of
the sheet resistance over leff / weff, with leff = l + 0.247 um and
weff = w - 0.001 - 0.0672 max(0.69 - w, 0) (models_resistors.spice).
cap_mim_m3_1: 2 fF/um2 at the typical corner (parameters_cap_nom.spice).
"""
import math

SHEET = {"low": 280.0, "typical": 325.0, "high": 370.0}    # res_high_po body, ohm/sq
MIM_AREA = {"low": 1.8e-15, "typical": 2.0e-15, "high": 2.2e-15}   # F/um2
HEAD = 345.8312
COX = 8.4e-15              # F/um2, 4.1 nm gate oxide
SETTLE_CONSTANTS = 7
IF_PERIOD = 1 / 45e6
WINDOW_PERIODS = 4


def res_high_po(width, length, corner="typical"):
    """Ohms of one res_high_po of the given drawn width and length in um."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    return HEAD / (weff + 0.1558) + SHEET[corner] * (length + 0.247) / weff


def mim(side, corner="typical"):
    """Farads of one square cap_mim_m3_1."""
    return MIM_AREA[corner] * side * side


def bias_time_constant(sizes, corner="high"):
    """Rb (Cc + Cgg) of the transconductor's gate, at the high passive corner by default."""
    rb = res_high_po(sizes["bias_width"], sizes["bias_length"], corner)
    cgg = COX * sizes["gm_width"] * sizes["gm_length"]
    return rb * (mim(sizes["couple_side"], corner) + cgg)


def settle_time(sizes):
    """Seven bias time constants, rounded up to whole IF periods."""
    tau = bias_time_constant(sizes)
    return math.ceil(SETTLE_CONSTANTS * tau / IF_PERIOD) * IF_PERIOD


def bench_parameters(values):
    """The .param lines that the benches read, from a block's parameter file."""
    sizes = values["sizes"]
    settle = settle_time(sizes)
    window = WINDOW_PERIODS * IF_PERIOD
    lines = {
        "vcm": values["lo_common_mode"],
        "vlo": values["lo_amplitude"],
        "ibias": values["ibias_ua"] * 1e-6,
        "tsettle": settle,
        "twindow": window,
        "tstop": settle + 2 * window,
        "tstep": 1 / (64 * 905e6),
        "tau_bias": bias_time_constant(sizes),
    }
    return "".join(f".param {name}={value:.6g}\n" for name, value in lines.items())
