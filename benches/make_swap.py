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
Ib_{tag} vdd_{tag} ibias_{tag} dc {{ibias}} ac 1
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
* replicas of the gate bias resistor and the coupling capacitor
Irb 0 rb_probe dc 0 ac 1
XRb rb_probe 0 0 sky130_fd_pr__res_high_po W={{bias_width}} L={{bias_length}}
Vcc cc_probe 0 dc 0 ac 1
XCc cc_probe 0 sky130_fd_pr__cap_mim_m3_1 W={{couple_side}} L={{couple_side}}

.csparam step={{tstep}}
.csparam period={{1/fif}}
.csparam span={{1/fif}}
.csparam constants={{settle_constants}}
.csparam cgg={{gate_capacitance}}

.control
* bias time constant (Rb + 2 Zref)(Cc + Cgg), every copy at the same operating point
ac lin 1 10k 10k
let tau = (mag(v(rb_probe)) + 2*mag(v(ibias_normal_0)))*(mag(i(vcc))/(2*pi*10k) + cgg)
let settle = ceil(constants*tau/period)*period
let stop = settle + 2*span
let tau_ns = tau*1e9
print tau_ns
echo "$&tau $&settle" > settle.txt

tran $&step $&stop 0 $&step
wrdata swap.txt {vectors}
.endc""")

Path(__file__).with_name("swap.sp").write_text("\n".join(lines) + "\n")
