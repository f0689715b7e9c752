* twotone: IM3 of tones at 900 and 905 MHz, two levels 6 dB apart
* ------------------------------------------------------------------
* Single-ended drive as in the conversion bench, one mixer copy a level.
* Each tone is -30 dBm (low) or -24 dBm (high) from a source of twice the
* pin amplitude behind 50 ohm into the 50 ohm shunt. IIP3 is referred to
* the amplitude measured at rf_p, not to the source's nominal level.

* this bench's step and settling
.param tstep={twotone_tstep}
.param settle_constants={twotone_settle_constants}

.param tone_low=20m
.param tone_high=40m

* low level
Vdd_lo vdd_lo 0 {vdd}
Ib_lo vdd_lo ibias_lo dc {ibias} ac 1
Vsp_lo sp_lo sq_lo sin(0 {tone_low} {frf})
Vsq_lo sq_lo 0 sin(0 {tone_low} {ftone})
Rsp_lo sp_lo rf_p_lo 50
Rtp_lo rf_p_lo 0 50
Xlo rf_p_lo 0 lo_p lo_n if_p_lo if_n_lo ibias_lo vdd_lo 0 mixer
Cp_lo if_p_lo 0 1p
Cn_lo if_n_lo 0 1p

* high level
Vdd_hi vdd_hi 0 {vdd}
Ib_hi vdd_hi ibias_hi dc {ibias} ac 1
Vsp_hi sp_hi sq_hi sin(0 {tone_high} {frf})
Vsq_hi sq_hi 0 sin(0 {tone_high} {ftone})
Rsp_hi sp_hi rf_p_hi 50
Rtp_hi rf_p_hi 0 50
Xhi rf_p_hi 0 lo_p lo_n if_p_hi if_n_hi ibias_hi vdd_hi 0 mixer
Cp_hi if_p_hi 0 1p
Cn_hi if_n_hi 0 1p

* LO, shared by both copies
Vlp lo_p 0 sin({vcm} {vlo} {flo})
Vln lo_n 0 sin({vcm} {-vlo} {flo})

* replicas of the gate bias resistor and the coupling capacitor
Irb 0 rb_probe dc 0 ac 1
XRb rb_probe 0 0 sky130_fd_pr__res_high_po W={bias_width} L={bias_length}
Vcc cc_probe 0 dc 0 ac 1
XCc cc_probe 0 sky130_fd_pr__cap_mim_m3_1 W={couple_side} L={couple_side}

.csparam step={tstep}
.csparam period={1/fif}
.csparam span={1/(ftone - frf)}
.csparam constants={settle_constants}
.csparam cgg={gate_capacitance}

.control
* bias time constant (Rb + 2 Zref)(Cc + Cgg) at this corner and sample
ac lin 1 10k 10k
let zref = max(mag(v(ibias_lo)), mag(v(ibias_hi)))
let tau = (mag(v(rb_probe)) + 2*zref)*(mag(i(vcc))/(2*pi*10k) + cgg)
let settle = ceil(constants*tau/period)*period
let stop = settle + 2*span
let tau_ns = tau*1e9
print tau_ns
echo "$&tau $&settle" > settle.txt

* the post checks that the record ends at the stop time written here
set step_time = "$&step"
set stop_time = "$&stop"
echo "$step_time $stop_time" > stop.txt
tran $step_time $stop_time 0 $step_time
wrdata twotone.txt v(if_p_lo) v(if_n_lo) v(rf_p_lo) v(if_p_hi) v(if_n_hi) v(rf_p_hi)
.endc
