* static: IF response and input noise with the LO held at its crest
* ------------------------------------------------------------------
* lo_p sits at Vcm + vlo and lo_n at Vcm - vlo, so that one switch of
* each pair is on. An ideal source drives rf_p and rf_n is tied to vss.
* Only the ports are probed, so any mixer with these ports can run here.

Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Vlp lo_p 0 {vcm + vlo}
Vln lo_n 0 {vcm - vlo}
Vrf rf_p 0 dc 0 ac 1
X1 rf_p 0 lo_p lo_n if_p if_n ibias vdd 0 mixer
Cp if_p 0 1p
Cn if_n 0 1p

* ngspice runs no noise analysis on KLU, which the project options choose for the transient benches
.options sparse

.csparam if_frequency={fif}

.control
op
print i(vdd) v(if_p) v(if_n)

* the post checks that both files span the sweep written here
set sweep = "dec 40 1e6 2e9"
echo "$sweep" > sweep.txt
ac $sweep
let response = v(if_p) - v(if_n)
wrdata static_ac.txt mag(response)
noise v(if_p, if_n) Vrf $sweep
setplot noise1
wrdata static_noise.txt inoise_spectrum

* the contribution of every device at the IF, for the run log
noise v(if_p, if_n) Vrf lin 1 $&if_frequency $&if_frequency 1
print all
.endc
