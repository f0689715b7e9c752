# ==================================================================
# design.py  Passive values and bench timing of a block
# ==================================================================
"""Values from the kit's model equations (libs.tech/combined/continuous).

A res_high_po has a head of 345.8312 ohm/sq, scaled by the corner's head
factor, over a width of weff + 0.1558 um, in series with a body of the sheet
resistance times leff / weff. Here leff = l + 0.247 um and
weff = w - 0.001 - 0.0672 max(0.69 - w, 0) (models_resistors.spice).
A cap_mim_m3_1 holds the area capacitance times (w + dw) (l + dw)
(models_capacitors.spice). The corner values come from parameters_res_*.spice
and parameters_cap_*.spice, at nominal poly width and 30 C. The body's
temperature coefficient is left out, so Rb reads about 5% low at 125 C.
"""
import math

# ------------------------------------------------------------------
# Kit values by passive corner
# ------------------------------------------------------------------

SHEET       = {"low": 277.0,    "typical": 325.0,   "high": 370.0}      # res_high_po body, ohm/sq
HEAD_FACTOR = {"low": 0.875,    "typical": 1.0,     "high": 1.125}      # sw_poly_head_res
MIM_AREA    = {"low": 1.78e-15, "typical": 2.0e-15, "high": 2.23e-15}   # sw_cap_mim_ca, F/um2
MIM_GROWTH  = {"low": 0.055,    "typical": 0.15,    "high": 0.245}      # sw_cap_mim_dw, um
HEAD = 345.8312                                                         # rhead_ps, ohm/sq
COX = 3.9 * 8.854e-18 / 4.148e-3                                        # F/um2, toxe of nfet_01v8
SETTLE_CONSTANTS = 7
WINDOW_PERIODS = 4

# ------------------------------------------------------------------
# Frequency plan, passed to the decks as parameters
# ------------------------------------------------------------------

RF = 900e6
LO = 855e6
IF = RF - LO
SECOND_TONE = 905e6        # upper tone of the two-tone bench, the fastest signal of any bench
IF_PERIOD = 1 / IF


def res_high_po(width, length, corner="typical"):
    """Ohms of one res_high_po of the given drawn width and length in um."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    return HEAD * HEAD_FACTOR[corner] / (weff + 0.1558) + SHEET[corner] * (length + 0.247) / weff


def mim(side, corner="typical"):
    """Farads of one square cap_mim_m3_1 of the given drawn side in um."""
    return MIM_AREA[corner] * (side + MIM_GROWTH[corner]) ** 2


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
        "tstep": 1 / (64 * SECOND_TONE),
        "frf": RF,
        "flo": LO,
        "fif": IF,
        "tau_bias": bias_time_constant(sizes),
    }
    return "".join(f".param {name}={value:.6g}\n" for name, value in lines.items())
