* swap: sign of the IF offset from two RF phases 90 degrees apart
* ------------------------------------------------------------------
* Written by benches/make_swap.py. Six copies of the mixer: the normal
* drive, RF and LO frequencies swapped, and the LO inverted, each with
* the RF phase at 0 and at 90 degrees.

.param rf_source=6.3246m

* normal, RF at 0 degrees
Vdd_normal_0 vdd_normal_0 0 {vdd}
Ib_normal_0 vdd_normal_0 ibias_normal_0 {ibias}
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
Ib_normal_90 vdd_normal_90 ibias_normal_90 {ibias}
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
Ib_swapped_0 vdd_swapped_0 ibias_swapped_0 {ibias}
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
Ib_swapped_90 vdd_swapped_90 ibias_swapped_90 {ibias}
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
Ib_inverted_0 vdd_inverted_0 ibias_inverted_0 {ibias}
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
Ib_inverted_90 vdd_inverted_90 ibias_inverted_90 {ibias}
Vrf_inverted_90 src_inverted_90 0 sin(0 {rf_source} {frf} 0 0 90)
Rs_inverted_90 src_inverted_90 rf_inverted_90 50
Rt_inverted_90 rf_inverted_90 0 50
Vlp_inverted_90 lo_p_inverted_90 0 sin({vcm} {-vlo} {flo})
Vln_inverted_90 lo_n_inverted_90 0 sin({vcm} {vlo} {flo})
Xinverted_90 rf_inverted_90 0 lo_p_inverted_90 lo_n_inverted_90 if_p_inverted_90 if_n_inverted_90 ibias_inverted_90 vdd_inverted_90 0 mixer
Cp_inverted_90 if_p_inverted_90 0 1p
Cn_inverted_90 if_n_inverted_90 0 1p

.csparam step={tstep}
.csparam stop={tsettle + twindow}

.control
tran $&step $&stop 0 $&step
wrdata swap.txt v(if_p_normal_0) v(if_n_normal_0) v(if_p_normal_90) v(if_n_normal_90) v(if_p_swapped_0) v(if_n_swapped_0) v(if_p_swapped_90) v(if_n_swapped_90) v(if_p_inverted_0) v(if_n_inverted_0) v(if_p_inverted_90) v(if_n_inverted_90)
.endc
