# ==================================================================
# schematic.py  Mixer rows on the schematic at every CI corner
# ==================================================================
from .common import SAMPLES, StudyError, simulate, take

SCHEMATIC_FIGURES = {
    "conversion": ("gain_db", "supply_ma", "floor_db", "rf_pin_mv"),
    "balanced": ("gain_db",),
    "static": ("noise_nv", "bw_mhz"),
    "twotone": ("iip3_dbm", "im3_slope", "im3_floor_db"),
}
SCHEMATIC_TARGETS = (("gain", "gain_db", 8.6, True), ("noise", "noise_nv", 3.5, False),
                     ("bandwidth", "bw_mhz", 100.0, True), ("isolation", "lo_if_db", 38.0, True))


def schematic_table(simulate=simulate):
    """Every row's figure on the schematic at every corner of the CI configuration."""
    runs = {bench: simulate(bench) for bench in SCHEMATIC_FIGURES}
    corners = {corner: {} for found in runs.values() for corner in found}
    if not corners:
        raise StudyError("signoff sim printed no corner for the schematic table")

    # every bench at every corner, each figure taken from the bench that owns it
    for corner in corners:
        for bench, names in SCHEMATIC_FIGURES.items():
            figures = take(runs[bench], corner, names, bench)
            prefix = "balanced_" if bench == "balanced" else ""
            corners[corner].update({prefix + name: figures[name] for name in names})

        # the compression row names tt alone, so each corner is asked for by name
        found = simulate("compression", corner)
        corners[corner]["p1db_dbm"] = take(found, corner, ("p1db_dbm",), "compression")["p1db_dbm"]

    lines = ["| Corner | gain_db | balanced (dB) | supply_ma | noise_nv | bw_mhz "
             "| iip3_dbm | IM3 slope | p1db_dbm | FFT floor (dB) | IM3 floor (dB) | RF at the pin (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in corners.items():
        lines.append(f"| {corner} | {values['gain_db']:.3f} "
                     f"| {values['balanced_gain_db']:.3f} | {values['supply_ma']:.3f} | {values['noise_nv']:.3f} "
                     f"| {values['bw_mhz']:.1f} | {values['iip3_dbm']:.2f} | {values['im3_slope']:.2f} "
                     f"| {values['p1db_dbm']:.2f} | {values['floor_db']:.1f} | {values['im3_floor_db']:.1f} | {values['rf_pin_mv']:.3f} |")

    # worst corner of each row
    worst = {
        "gain": min(corners.items(), key=lambda item: item[1]["gain_db"]),
        "noise": max(corners.items(), key=lambda item: item[1]["noise_nv"]),
        "bandwidth": min(corners.items(), key=lambda item: item[1]["bw_mhz"]),
        "supply": max(corners.items(), key=lambda item: item[1]["supply_ma"]),
        "iip3": min(corners.items(), key=lambda item: item[1]["iip3_dbm"]),
        "p1db": min(corners.items(), key=lambda item: item[1]["p1db_dbm"]),
    }
    lines += ["", f"Worst of each row: gain {worst['gain'][1]['gain_db']:.2f} dB at {worst['gain'][0]}, "
              f"noise {worst['noise'][1]['noise_nv']:.3f} nV/rtHz at {worst['noise'][0]}, "
              f"bandwidth {worst['bandwidth'][1]['bw_mhz']:.1f} MHz at {worst['bandwidth'][0]}, "
              f"supply {worst['supply'][1]['supply_ma']:.3f} mA at {worst['supply'][0]}, "
              f"IIP3 {worst['iip3'][1]['iip3_dbm']:.2f} dBm at {worst['iip3'][0]}, "
              f"P1dB {worst['p1db'][1]['p1db_dbm']:.2f} dBm at {worst['p1db'][0]}."]

    # the sampled and the tt-only rows
    found = simulate("isolation", "tt", samples=SAMPLES)["tt"]
    isolation = {index: take(found, index, ("lo_if_db",), "isolation")["lo_if_db"] for index in found}
    if len(isolation) != SAMPLES:
        raise StudyError(f"isolation at tt gave {len(isolation)} samples, not {SAMPLES}")
    index, least = min(isolation.items(), key=lambda item: item[1])
    worst["isolation"] = (f"tt sample {index}", {"lo_if_db": least})
    typical = take(corners, "tt", ("iip3_dbm", "p1db_dbm"), "twotone")
    compression = typical["p1db_dbm"]
    typical = typical["iip3_dbm"]
    lines += ["", f"LO-to-IF isolation at tt, worst of {SAMPLES} samples: {least:.2f} dB (sample {index}). "
              f"Input P1dB at tt: {compression:.2f} dBm, {typical - compression:.2f} dB below IIP3 there."]
    failures = []
    for name, figure, bound, low in SCHEMATIC_TARGETS:
        corner, values = worst[name]
        if (values[figure] < bound) if low else (values[figure] > bound):
            failures.append(f"{name} {values[figure]:.2f} at {corner} misses the schematic target {bound}")
    return lines, failures
