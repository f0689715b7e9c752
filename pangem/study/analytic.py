# ==================================================================
# analytic.py  Analytic gain and largest load against the FFT gain
# ==================================================================
import math
from pathlib import Path

from .common import StudyError, corner_table, distinct_points, simulate, take

FULL_CONFIG  = "signoff/mixer_pvt.toml"
FULL_POINTS  = ("temp=-40,27,125", "vdd=1.62,1.8,1.98")
WINDOW_DB    = (-5.0, 0.5)        # FFT gain against the analytic gain, at tt
LOAD_FIGURES = ("supply", "drop", "load_current", "core_current", "tail", "switch_vdsat")
GAIN_FIGURES = ("gm", "degeneration", "divider")


# ------------------------------------------------------------------
# Design equations of the reference mixer, (16), (20) and (21)
# ------------------------------------------------------------------

def analytic_gain_db(gm, degeneration, load, divider):
    """(2/pi) Gm RL with Gm = gm / (1 + gm Rs), times the coupling divider."""
    if min(gm, degeneration, load, divider) <= 0:
        raise StudyError("gm, Rs, RL and the divider must all be positive")
    return 20 * math.log10(2 / math.pi * gm / (1 + gm * degeneration) * load * divider)


def largest_load(supply, tail, switch_vdsat, core_current):
    """RLmax = 2 VLmax / ID, VLmax leaving the on switch its saturation voltage at the LO crest."""
    if core_current <= 0:
        raise StudyError("the core current must be positive")
    return 2 * (supply - tail - switch_vdsat) / core_current


def in_window(fft_db, analytic_db, window=WINDOW_DB):
    gap = fft_db - analytic_db
    return window[0] <= gap <= window[1], gap


def loads(figures):
    """RL from the drop over the load current, and RLmax."""
    if figures["load_current"] <= 0 or figures["drop"] <= 0:
        raise StudyError(f"a drop of {figures['drop']} V at {figures['load_current']} A gives no load resistance")
    load = figures["drop"] / figures["load_current"]
    return load, largest_load(figures["supply"], figures["tail"], figures["switch_vdsat"], figures["core_current"])


def source_path_ohm(path=Path("build/extracted/gm_pair.spice")):
    """The extracted source path of the transconductor, the mean of its two sides."""
    from .. import network
    try:
        netlist = network.read(path, "gm_pair")
        return sum(network.terminal_resistance(netlist, net, "source") for net in ("sa", "sb")) / 2
    except network.NetworkError as error:
        raise StudyError(f"no source path of gm_pair: {error}") from None


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def analytic_table(simulate=simulate, full_config=FULL_CONFIG, source_path=source_path_ohm):
    fft = take(simulate("conversion", "tt"), "tt", ("gain_db",), "conversion")["gain_db"]
    path = source_path()
    found = simulate("analytic")
    if "tt" not in found:
        raise StudyError("signoff sim analytic printed nothing at tt, so the FFT gain has no analytic gain to meet")

    # the CI corners, with the FFT gain against the analytic gain at tt
    lines, failures = [], []
    for corner in found:
        figures = take(found, corner, LOAD_FIGURES + GAIN_FIGURES, "analytic")
        load, rlmax = loads(figures)
        gain = analytic_gain_db(figures["gm"], figures["degeneration"], load, figures["divider"])
        laid = analytic_gain_db(figures["gm"], figures["degeneration"] + path, load, figures["divider"])
        row = f"| {corner} | {load:.0f} | {rlmax:.0f} | {'yes' if load < rlmax else 'NO'} | {gain:.2f} | {laid:.2f} |"
        if load >= rlmax:
            failures.append(f"RL {load:.0f} ohm is not below RLmax {rlmax:.0f} ohm at {corner}")
        if corner == "tt":
            passed, gap = in_window(fft, gain)
            row += f" {fft:.2f} | {gap:+.2f} | {'pass' if passed else 'FAIL'} |"
            if not passed:
                failures.append(f"FFT gain {fft:.2f} dB lies {gap:+.2f} dB from the analytic {gain:.2f} dB")
        else:
            row += " | | |"
        lines.append(row)
    header = [f"The layout's source path, {path:.3f} ohm a side in the extraction of gm_pair, counts with the "
              "degeneration in the analytic gain of the layout. The window holds the schematic's FFT gain to the "
              "analytic gain without it.", "",
              "| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | with the source path (dB) "
              "| FFT gain (dB) | gap (dB) | window -5 to +0.5 dB |", "|---|---|---|---|---|---|---|---|---|"]

    # the load against RLmax at every point of the full-corner set
    full = simulate("analytic", config=full_config, at=FULL_POINTS)
    if not full:
        raise StudyError("signoff sim analytic printed no point of the full-corner set")
    margins = []
    for label in full:
        load, rlmax = loads(take(full, label, LOAD_FIGURES, "analytic"))
        margins.append((rlmax / load - 1, label, load, rlmax))
        if load >= rlmax:
            failures.append(f"RL {load:.0f} ohm is not below RLmax {rlmax:.0f} ohm at {label}")
    count = distinct_points(full, corner_table(full_config))
    margin, label, load, rlmax = min(margins)
    summary = (f"Over the {count} distinct points of the full-corner set the least margin of RLmax over RL is "
               f"{100 * margin:.1f}%, at {label} (RL {load:.0f} ohm, RLmax {rlmax:.0f} ohm).")
    return header + lines + ["", summary], failures
