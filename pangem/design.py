# ==================================================================
# design.py  Passive values and bench timing of a block
# ==================================================================
"""Values from the kit's model equations (libs.tech/combined/continuous).

A res_high_po has a head of 345.8312 ohm/sq, scaled by the corner's head
factor, over a width of weff + 0.1558 um, in series with a body of the sheet
resistance times leff / weff. Here leff = l + 0.247 um and
weff = w - 0.001 - 0.0672 max(0.69 - w, 0) (models_resistors.spice).
A cap_mim_m3_1 holds the area capacitance times (w + dw) (l + dw)
(models_capacitors.spice). A pnp_05v5 has the emission coefficient nf at
its tref of 30 C, scaled by 1 + tnf1 dT + tnf2 dT^2 (models_bjt.spice). The corner values come from parameters_res_*.spice
and parameters_cap_*.spice, at nominal poly width and 30 C.

The benches take the bias time constant at their own corner, temperature and
sample, from replicas of the gate bias resistor and the coupling capacitor and
from the impedance of the reference at the ibias port.
"""
# ------------------------------------------------------------------
# Kit values by passive corner
# ------------------------------------------------------------------

SHEET       = {"low": 277.0,    "typical": 325.0,   "high": 370.0}      # res_high_po body, ohm/sq
HEAD_FACTOR = {"low": 0.875,    "typical": 1.0,     "high": 1.125}      # sw_poly_head_res
MIM_AREA    = {"low": 1.78e-15, "typical": 2.0e-15, "high": 2.23e-15}   # sw_cap_mim_ca, F/um2
MIM_GROWTH  = {"low": 0.055,    "typical": 0.15,    "high": 0.245}      # sw_cap_mim_dw, um
HEAD = 345.8312                                                         # rhead_ps, ohm/sq

# pnp_05v5 by emitter side: nf, tnf1, tnf2 and the model's tref
PNP_EMISSION = {0.68: (1.028, 1.972e-6, -8.8e-7), 3.40: (1.0009, 5.972e-6, -3.0e-8)}
PNP_TREF = 30.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
COX = 3.9 * 8.854e-18 / 4.148e-3                                        # F/um2, toxe of nfet_01v8

# ------------------------------------------------------------------
# Frequency plan and timing, passed to the decks as parameters
# ------------------------------------------------------------------

RF = 900e6
LO = 855e6
IF = RF - LO
SECOND_TONE = 905e6        # upper tone of the two-tone bench, the fastest signal of any bench
IF_PERIOD = 1 / IF
TWOTONE_PERIOD = 1 / (SECOND_TONE - RF)
# The swap and drift benches step at 1/32 of the fastest period and settle for 3 time constants,
# and the FFT grid is never coarser than that step.
TIME_STEP = 1 / (32 * SECOND_TONE)
SETTLE_CONSTANTS = 3

# Steps in a period of the 905 MHz tone and bias time constants of settling of the signed-off
# benches, each the cheapest that agreed with 1/64 and 30 time constants on the extracted
# transconductor and quad at tt and the two cold corners (runs/time_step.md).
BENCH_TIMING = {
    "conversion":  (16, 2),
    "balanced":    (16, 2),
    "isolation":   (16, 2),
    "twotone":     (32, 2),
    "compression": (32, 2),
}


def res_high_po(width, length, corner="typical"):
    """Ohms of one res_high_po of the given drawn width and length in um."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    return HEAD * HEAD_FACTOR[corner] / (weff + 0.1558) + SHEET[corner] * (length + 0.247) / weff


def mim(side, corner="typical"):
    """Farads of one square cap_mim_m3_1 of the given drawn side in um."""
    return MIM_AREA[corner] * (side + MIM_GROWTH[corner]) ** 2


def mim_plate(width, length, corner="typical"):
    """Farads of one cap_mim_m3_1 of the given drawn width and length in um."""
    return MIM_AREA[corner] * (width + MIM_GROWTH[corner]) * (length + MIM_GROWTH[corner])


def emission(emitter, celsius=27.0):
    """The emission coefficient of a pnp_05v5 of the given emitter side at a temperature."""
    for side, (nf, first, second) in PNP_EMISSION.items():
        if abs(side - emitter) < 1e-9:
            delta = celsius - PNP_TREF
            return nf * (1 + first * delta + second * delta ** 2)
    raise ValueError(f"the kit models no pnp_05v5 emitter of {emitter} um")


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def gate_capacitance(sizes):
    return COX * sizes["gm_width"] * sizes["gm_length"]


def bench_parameters(values):
    """The .param lines that the benches read, from a block's parameter file."""
    sizes = values["sizes"]
    lines = {
        "vcm": values["lo_common_mode"],
        "vlo": values["lo_amplitude"],
        "ibias": values["ibias_ua"] * 1e-6,
        "tstep": TIME_STEP,
        "frf": RF,
        "flo": LO,
        "fif": IF,
        "ftone": SECOND_TONE,
        "settle_constants": SETTLE_CONSTANTS,
        "bias_width": sizes["bias_width"],
        "bias_length": sizes["bias_length"],
        "couple_side": sizes["couple_side"],
        "gate_capacitance": gate_capacitance(sizes),
    }
    for bench, (steps, constants) in BENCH_TIMING.items():
        lines[f"{bench}_tstep"] = 1 / (steps * SECOND_TONE)
        lines[f"{bench}_settle_constants"] = constants
    return "".join(f".param {name}={value:.6g}\n" for name, value in lines.items())
