# ==================================================================
# losweep.py  LO amplitude sweep beside the reference mixer
# ==================================================================
import numpy as np

from .common import label, simulate, take

LO_AMPLITUDES = (0.1, 0.15, 0.2, 0.25)

# Table 1 of "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for
# Wireless Applications": V_LO against IIP3 (dBm) and conversion gain (dB)
REFERENCE_SWEEP = {0.1: (-3.253, 7.593), 0.15: (-8.855, 11.702), 0.2: (-12.287, 13.039), 0.25: (-23.772, 13.468)}


def trend(values):
    steps = np.diff(values)
    if np.all(steps > 0):
        return "rises"
    if np.all(steps < 0):
        return "falls"
    return "is not monotonic"


def losweep_table(simulate=simulate):
    at = ("vlo=" + ",".join(f"{value:g}" for value in LO_AMPLITUDES),)
    gains = simulate("conversion", "tt", at=at)
    intercepts = simulate("twotone", "tt", at=at)
    lines = ["| vlo (V) | gain (dB) | reference gain (dB) | IIP3 (dBm) | reference IIP3 (dBm) | IM3 slope |",
             "|---|---|---|---|---|---|"]
    gain_values, iip3_values = [], []
    for amplitude in LO_AMPLITUDES:
        gain = take(gains, label(gains, "tt", "vlo", amplitude), ("gain_db",), "conversion")["gain_db"]
        figures = take(intercepts, label(intercepts, "tt", "vlo", amplitude), ("iip3_dbm", "im3_slope"), "twotone")
        reference_iip3, reference_gain = REFERENCE_SWEEP[amplitude]
        gain_values.append(gain)
        iip3_values.append(figures["iip3_dbm"])
        lines.append(f"| {amplitude:g} | {gain:.2f} | {reference_gain:.2f} | {figures['iip3_dbm']:.2f} "
                     f"| {reference_iip3:.2f} | {figures['im3_slope']:.2f} |")
    reference_gains = [REFERENCE_SWEEP[amplitude][1] for amplitude in LO_AMPLITUDES]
    reference_iip3 = [REFERENCE_SWEEP[amplitude][0] for amplitude in LO_AMPLITUDES]
    lines += ["", f"From {LO_AMPLITUDES[0]:g} to {LO_AMPLITUDES[-1]:g} V the gain here {trend(gain_values)} from "
              f"{gain_values[0]:.2f} to {gain_values[-1]:.2f} dB, and the reference's {trend(reference_gains)} from "
              f"{reference_gains[0]:.2f} to {reference_gains[-1]:.2f} dB.",
              f"IIP3 here {trend(iip3_values)} from {iip3_values[0]:.2f} to {iip3_values[-1]:.2f} dBm, and the "
              f"reference's {trend(reference_iip3)} from {reference_iip3[0]:.2f} to {reference_iip3[-1]:.2f} dBm."]
    return lines, []
