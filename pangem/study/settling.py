# ==================================================================
# settling.py  Settling of the bias network
# ==================================================================
from .common import label, simulate, take

DRIFT_ERROR_PCT = 5.0             # formula against the fitted drift
LONG_SETTLING   = 30              # time constants of the reference run of review case DR5
DR5_CORNERS     = ("ff_cold_high", "fs_cold_high")
DR5_SLOPE       = (2.9, 3.1)
DR5_IIP3_DB     = 0.5


def settling_table(simulate=simulate):
    found = simulate("drift")
    lines = ["| Corner | (Rb + 2 Zref)(Cc + Cgg) (ns) | fitted drift (ns) | difference (%) |", "|---|---|---|---|"]
    failures = []
    for corner in found:
        figures = take(found, corner, ("tau_formula_ns", "tau_drift_ns", "tau_error_pct"), "drift")
        lines.append(f"| {corner} | {figures['tau_formula_ns']:.1f} | {figures['tau_drift_ns']:.1f} "
                     f"| {figures['tau_error_pct']:+.2f} |")
        if abs(figures["tau_error_pct"]) > DRIFT_ERROR_PCT:
            failures.append(f"the formula misses the drift at {corner} by {figures['tau_error_pct']:+.2f}%")

    lines += ["", "| Corner | settling (tau) | IM3 slope | IIP3 (dBm) |", "|---|---|---|---|"]
    for corner in DR5_CORNERS:
        runs = simulate("twotone", corner, at=(f"settle_constants=3,{LONG_SETTLING}",))
        short = take(runs, label(runs, corner, "settle_constants", 3), ("iip3_dbm", "im3_slope"), "twotone")
        long = take(runs, label(runs, corner, "settle_constants", LONG_SETTLING), ("iip3_dbm", "im3_slope"),
                    "twotone")
        for constants, figures in ((3, short), (LONG_SETTLING, long)):
            lines.append(f"| {corner} | {constants} | {figures['im3_slope']:.3f} | {figures['iip3_dbm']:.3f} |")
            if not DR5_SLOPE[0] <= figures["im3_slope"] <= DR5_SLOPE[1]:
                failures.append(f"IM3 slope {figures['im3_slope']:.3f} at {corner} after {constants} tau")
        if abs(short["iip3_dbm"] - long["iip3_dbm"]) > DR5_IIP3_DB:
            failures.append(f"IIP3 after 3 tau lies {short['iip3_dbm'] - long['iip3_dbm']:+.3f} dB from the run "
                            f"after {LONG_SETTLING} tau at {corner}")
    return lines, failures
