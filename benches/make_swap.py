# ==================================================================
# make_swap.py  Writes benches/swap.sp, six mixer copies
# ==================================================================
from pathlib import Path

CASES = {"normal": ("frf", "flo", 1), "swapped": ("flo", "frf", 1), "inverted": ("frf", "flo", -1)}
PHASES = (0, 90)

lines = ["""* swap: sign of the IF offset from two RF phases 90 degrees apart
* ------------------------------------------------------------------
* Written by benches/make_swap.py. Six copies of the mixer: the normal
* drive, RF and LO frequencies swapped, and the LO inverted, each with
* the RF phase at 0 and at 90 degrees.

.param rf_source=6.3246m"""]

for case, (rf, lo, sign) in CASES.items():
    plus, minus = ("", "-") if sign > 0 else ("-", "")
    for phase in PHASES:
        tag = f"{case}_{phase}"
        lines.append(f"""
* {case}, RF at {phase} degrees
Vdd_{tag} vdd_{tag} 0 {{vdd}}
Ib_{tag} vdd_{tag} ibias_{tag} {{ibias}}
Vrf_{tag} src_{tag} 0 sin(0 {{rf_source}} {{{rf}}} 0 0 {phase})
Rs_{tag} src_{tag} rf_{tag} 50
Rt_{tag} rf_{tag} 0 50
Vlp_{tag} lo_p_{tag} 0 sin({{vcm}} {{{plus}vlo}} {{{lo}}})
Vln_{tag} lo_n_{tag} 0 sin({{vcm}} {{{minus}vlo}} {{{lo}}})
X{tag} rf_{tag} 0 lo_p_{tag} lo_n_{tag} if_p_{tag} if_n_{tag} ibias_{tag} vdd_{tag} 0 mixer
Cp_{tag} if_p_{tag} 0 1p
Cn_{tag} if_n_{tag} 0 1p""")

vectors = " ".join(f"v(if_p_{case}_{phase}) v(if_n_{case}_{phase})" for case in CASES for phase in PHASES)
lines.append(f"""
.csparam step={{tstep}}
.csparam stop={{tsettle + twindow}}

.control
tran $&step $&stop 0 $&step
wrdata swap.txt {vectors}
.endc""")

Path(__file__).with_name("swap.sp").write_text("\n".join(lines) + "\n")
