* static: IF response and input noise with the LO held at its crest
* ------------------------------------------------------------------
* lo_p sits at Vcm + vlo and lo_n at Vcm - vlo, so that one switch of
* each pair is on. An ideal source drives rf_p and rf_n is tied to vss.

Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Vlp lo_p 0 {vcm + vlo}
Vln lo_n 0 {vcm - vlo}
Vrf rf_p 0 dc 0 ac 1
X1 rf_p 0 lo_p lo_n if_p if_n ibias vdd 0 mixer
Cp if_p 0 1p
Cn if_n 0 1p

.csparam if_frequency={fif}

.control
op
print i(vdd) v(if_p) v(if_n) v(x1.x1) v(x1.x2) v(x1.g1) v(x1.s1) v(x1.xr) v(x1.locm)
ac dec 40 1e6 2e9
let response = v(if_p) - v(if_n)
wrdata static_ac.txt mag(response)
noise v(if_p, if_n) Vrf dec 40 1e6 2e9
setplot noise1
wrdata static_noise.txt inoise_spectrum
noise v(if_p, if_n) Vrf lin 1 $&if_frequency $&if_frequency 1
print all
.endc
