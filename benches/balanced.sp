* balanced: gain at 45 MHz IF, rf_p and rf_n in antiphase
* ------------------------------------------------------------------
* Each RF input has its own source, twice 3.162 mV behind 50 ohm into its
* own 50 ohm shunt, and the two sources are in antiphase. The gain is the
* IF across if_p and if_n over the RF across rf_p and rf_n. A quad whose
* cross-connection is undone cancels its IF under this drive, which the
* single-ended drive of the conversion bench does not show (design review
* case DR1).

* this bench's step and settling
.param tstep={balanced_tstep}
.param settle_constants={balanced_settle_constants}

.param rf_source=6.3246m

Vdd vdd 0 {vdd}
Ib vdd ibias dc {ibias} ac 1
Vsp sp 0 sin(0 {rf_source} {frf})
Rsp sp rf_p 50
Rtp rf_p 0 50
Vsn sn 0 sin(0 {-rf_source} {frf})
Rsn sn rf_n 50
Rtn rf_n 0 50
X1 rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
Cp if_p 0 1p
Cn if_n 0 1p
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
let tau = (mag(v(rb_probe)) + 2*mag(v(ibias)))*(mag(i(vcc))/(2*pi*10k) + cgg)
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
wrdata balanced.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
.endc
