* conversion: gain at 45 MHz IF, single-ended and balanced RF drive
* ------------------------------------------------------------------
* Two copies of the mixer run side by side, one for each RF drive.
* RF is -40 dBm referred to 50 ohm. The source is twice 3.162 mV behind
* 50 ohm into the 50 ohm shunt, and the pin reads a little less (3.133 mV
* at tt) because the coupling capacitor and the gate load it.

.param rf_source=6.3246m

* single-ended drive
Vdd_se vdd_se 0 {vdd}
Ib_se vdd_se ibias_se dc {ibias} ac 1
Vsp_se sp_se 0 sin(0 {rf_source} {frf})
Rsp_se sp_se rf_p_se 50
Rtp_se rf_p_se 0 50
Xse rf_p_se 0 lo_p lo_n if_p_se if_n_se ibias_se vdd_se 0 mixer
Cp_se if_p_se 0 1p
Cn_se if_n_se 0 1p

* balanced drive, antiphase from two sources
Vdd_bal vdd_bal 0 {vdd}
Ib_bal vdd_bal ibias_bal dc {ibias} ac 1
Vsp_bal sp_bal 0 sin(0 {rf_source} {frf})
Rsp_bal sp_bal rf_p_bal 50
Rtp_bal rf_p_bal 0 50
Vsn_bal sn_bal 0 sin(0 {-rf_source} {frf})
Rsn_bal sn_bal rf_n_bal 50
Rtn_bal rf_n_bal 0 50
Xbal rf_p_bal rf_n_bal lo_p lo_n if_p_bal if_n_bal ibias_bal vdd_bal 0 mixer
Cp_bal if_p_bal 0 1p
Cn_bal if_n_bal 0 1p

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
.csparam span={1/fif}
.csparam constants={settle_constants}
.csparam cgg={gate_capacitance}

.control
* bias time constant (Rb + 2 Zref)(Cc + Cgg) at this corner and sample
ac lin 1 10k 10k
let zref = max(mag(v(ibias_se)), mag(v(ibias_bal)))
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
wrdata conversion.txt v(if_p_se) v(if_n_se) v(rf_p_se) i(vdd_se) v(if_p_bal) v(if_n_bal) v(rf_p_bal) v(rf_n_bal) i(vdd_bal)
.endc
