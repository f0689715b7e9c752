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

.csparam rf_frequency={frf}

.control
op
let supply = v(vdd)
let drop = v(vdd) - v(if_p)
let load_current = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm6.msky130_fd_pr__nfet_01v8[id]
let core_current = @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm2.msky130_fd_pr__nfet_01v8[id]
let gm = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]
let degeneration = v(x1.s1) / @m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
let tail = v(x1.x1)
let switch_vdsat = @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
print supply drop load_current core_current gm degeneration tail switch_vdsat
ac lin 1 $&rf_frequency $&rf_frequency
let divider = mag(v(x1.g1))
print divider
.endc
