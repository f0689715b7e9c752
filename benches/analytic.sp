* analytic: operating point for the analytic gain and the largest load
* ------------------------------------------------------------------
* The LO is held at its crest, so M3 and M5 are on. The coupling divider
* is read at the RF frequency with an ideal source on rf_p.

Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Vlp lo_p 0 {vcm + vlo}
Vln lo_n 0 {vcm - vlo}
Vrf rf_p 0 dc 0 ac 1
X1 rf_p 0 lo_p lo_n if_p if_n ibias vdd 0 mixer
Cp if_p 0 1p
Cn if_n 0 1p

* differential test current into the IF, off until the leak estimate
Iif if_n if_p dc 0 ac 0

.csparam rf_frequency={frf}
.csparam lo_frequency={flo}

.control
op
let supply = v(vdd)
let drop = v(vdd) - v(if_p)
let load_current = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm6.msky130_fd_pr__nfet_01v8[id]
let core_current = @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm2.msky130_fd_pr__nfet_01v8[id]
let imbalance = @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] - @m.x1.xm2.msky130_fd_pr__nfet_01v8[id]
let gm = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]
let degeneration = v(x1.s1) / @m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
let tail = v(x1.x1)
let switch_vdsat = @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
print supply drop load_current core_current imbalance gm degeneration tail switch_vdsat
ac lin 1 $&rf_frequency $&rf_frequency
let divider = mag(v(x1.g1))
print divider

* IF load response at the LO frequency against its value at 1 kHz, for the LO leak
alter @vrf[acmag] = 0
alter @iif[acmag] = 1
ac lin 1 1k 1k
let low = mag(v(if_p) - v(if_n))
set low_value = "$&low"
ac lin 1 $&lo_frequency $&lo_frequency
let if_response = mag(v(if_p) - v(if_n)) / $low_value
print if_response
.endc
