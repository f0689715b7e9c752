* swap: sign of the IF offset from two RF phases 90 degrees apart
* ------------------------------------------------------------------
* Written by benches/make_swap.py. Six copies of the mixer: the normal
* drive, RF and LO frequencies swapped, and the LO inverted, each with
* the RF phase at 0 and at 90 degrees.

.param rf_source=6.3246m

* normal, RF at 0 degrees
Vdd_normal_0 vdd_normal_0 0 {vdd}
Ib_normal_0 vdd_normal_0 ibias_normal_0 dc {ibias} ac 1
Vrf_normal_0 src_normal_0 0 sin(0 {rf_source} {frf} 0 0 0)
Rs_normal_0 src_normal_0 rf_normal_0 50
Rt_normal_0 rf_normal_0 0 50
Vlp_normal_0 lo_p_normal_0 0 sin({vcm} {vlo} {flo})
Vln_normal_0 lo_n_normal_0 0 sin({vcm} {-vlo} {flo})
Xnormal_0 rf_normal_0 0 lo_p_normal_0 lo_n_normal_0 if_p_normal_0 if_n_normal_0 ibias_normal_0 vdd_normal_0 0 mixer
Cp_normal_0 if_p_normal_0 0 1p
Cn_normal_0 if_n_normal_0 0 1p

* normal, RF at 90 degrees
Vdd_normal_90 vdd_normal_90 0 {vdd}
Ib_normal_90 vdd_normal_90 ibias_normal_90 dc {ibias} ac 1
Vrf_normal_90 src_normal_90 0 sin(0 {rf_source} {frf} 0 0 90)
Rs_normal_90 src_normal_90 rf_normal_90 50
Rt_normal_90 rf_normal_90 0 50
Vlp_normal_90 lo_p_normal_90 0 sin({vcm} {vlo} {flo})
Vln_normal_90 lo_n_normal_90 0 sin({vcm} {-vlo} {flo})
Xnormal_90 rf_normal_90 0 lo_p_normal_90 lo_n_normal_90 if_p_normal_90 if_n_normal_90 ibias_normal_90 vdd_normal_90 0 mixer
Cp_normal_90 if_p_normal_90 0 1p
Cn_normal_90 if_n_normal_90 0 1p

* swapped, RF at 0 degrees
Vdd_swapped_0 vdd_swapped_0 0 {vdd}
Ib_swapped_0 vdd_swapped_0 ibias_swapped_0 dc {ibias} ac 1
Vrf_swapped_0 src_swapped_0 0 sin(0 {rf_source} {flo} 0 0 0)
Rs_swapped_0 src_swapped_0 rf_swapped_0 50
Rt_swapped_0 rf_swapped_0 0 50
Vlp_swapped_0 lo_p_swapped_0 0 sin({vcm} {vlo} {frf})
Vln_swapped_0 lo_n_swapped_0 0 sin({vcm} {-vlo} {frf})
Xswapped_0 rf_swapped_0 0 lo_p_swapped_0 lo_n_swapped_0 if_p_swapped_0 if_n_swapped_0 ibias_swapped_0 vdd_swapped_0 0 mixer
Cp_swapped_0 if_p_swapped_0 0 1p
Cn_swapped_0 if_n_swapped_0 0 1p

* swapped, RF at 90 degrees
Vdd_swapped_90 vdd_swapped_90 0 {vdd}
Ib_swapped_90 vdd_swapped_90 ibias_swapped_90 dc {ibias} ac 1
Vrf_swapped_90 src_swapped_90 0 sin(0 {rf_source} {flo} 0 0 90)
Rs_swapped_90 src_swapped_90 rf_swapped_90 50
Rt_swapped_90 rf_swapped_90 0 50
Vlp_swapped_90 lo_p_swapped_90 0 sin({vcm} {vlo} {frf})
Vln_swapped_90 lo_n_swapped_90 0 sin({vcm} {-vlo} {frf})
Xswapped_90 rf_swapped_90 0 lo_p_swapped_90 lo_n_swapped_90 if_p_swapped_90 if_n_swapped_90 ibias_swapped_90 vdd_swapped_90 0 mixer
Cp_swapped_90 if_p_swapped_90 0 1p
Cn_swapped_90 if_n_swapped_90 0 1p

* inverted, RF at 0 degrees
Vdd_inverted_0 vdd_inverted_0 0 {vdd}
Ib_inverted_0 vdd_inverted_0 ibias_inverted_0 dc {ibias} ac 1
Vrf_inverted_0 src_inverted_0 0 sin(0 {rf_source} {frf} 0 0 0)
Rs_inverted_0 src_inverted_0 rf_inverted_0 50
Rt_inverted_0 rf_inverted_0 0 50
Vlp_inverted_0 lo_p_inverted_0 0 sin({vcm} {-vlo} {flo})
Vln_inverted_0 lo_n_inverted_0 0 sin({vcm} {vlo} {flo})
Xinverted_0 rf_inverted_0 0 lo_p_inverted_0 lo_n_inverted_0 if_p_inverted_0 if_n_inverted_0 ibias_inverted_0 vdd_inverted_0 0 mixer
Cp_inverted_0 if_p_inverted_0 0 1p
Cn_inverted_0 if_n_inverted_0 0 1p

* inverted, RF at 90 degrees
Vdd_inverted_90 vdd_inverted_90 0 {vdd}
Ib_inverted_90 vdd_inverted_90 ibias_inverted_90 dc {ibias} ac 1
Vrf_inverted_90 src_inverted_90 0 sin(0 {rf_source} {frf} 0 0 90)
Rs_inverted_90 src_inverted_90 rf_inverted_90 50
Rt_inverted_90 rf_inverted_90 0 50
Vlp_inverted_90 lo_p_inverted_90 0 sin({vcm} {-vlo} {flo})
Vln_inverted_90 lo_n_inverted_90 0 sin({vcm} {vlo} {flo})
Xinverted_90 rf_inverted_90 0 lo_p_inverted_90 lo_n_inverted_90 if_p_inverted_90 if_n_inverted_90 ibias_inverted_90 vdd_inverted_90 0 mixer
Cp_inverted_90 if_p_inverted_90 0 1p
Cn_inverted_90 if_n_inverted_90 0 1p

* replicas of the gate bias resistor and the coupling capacitor
Irb 0 rb_probe dc 0 ac 1
XRb rb_probe 0 0 sky130_fd_pr__res_high_po W={bias_width} L={bias_length}
Vcc cc_probe 0 dc 0 ac 1
XCc cc_probe 0 sky130_fd_pr__cap_mim_m3_1 W={couple_side} L={couple_side}

.csparam step={tstep}
.csparam period={1/fif}
.csparam span={1/fif}
.csparam constants={settle_constants}
.csparam cgg={gate_capacitance}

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
wrdata swap.txt v(if_p_normal_0) v(if_n_normal_0) v(if_p_normal_90) v(if_n_normal_90) v(if_p_swapped_0) v(if_n_swapped_0) v(if_p_swapped_90) v(if_n_swapped_90) v(if_p_inverted_0) v(if_n_inverted_0) v(if_p_inverted_90) v(if_n_inverted_90)
.endc
