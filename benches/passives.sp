* passives: extracted resistance and capacitance of the resistor and MiM arrays
* ------------------------------------------------------------------
* Each measured device has a copy of its array to itself, driven at one
* port with the others open or grounded, so that no return path is shared.

* resistors, a test current each
Xload   0 load_p load_n 0 load_pair
Iload   0 load_p dc 1m
Xsidea  side_a side_ab side_ar side_ara side_arb 0 degen_array
Isidea  0 side_a dc 1m
Xsideb  side_ba side_b side_br side_bra side_brb 0 degen_array
Isideb  0 side_b dc 1m
Xchain  chain_a chain_b chain_r chain_ra chain_rb 0 degen_array
Ichain  0 chain_r dc 100u
Xbias   0 bias_g1 bias_g2 0 bias_pair
Ibias   0 bias_g1 dc 10u
Xsense  sense_p sense_n 0 0 sense_pair
Isense  0 sense_p dc 10u
Xsmall  small_a small_b 0 0 res_small
Ismall  0 small_a dc 100u
Xlargea large_a large_ab 0 large_a1 large_a2 large_a3 0 res_large
Ilargea 0 large_a dc 10u
Xlargeb large_ba large_b 0 large_b1 large_b2 large_b3 0 res_large
Ilargeb 0 large_b dc 1m

* capacitors, the top plate driven and the bottom plate held at ground through a sense source
Xcouple  couple_top 0 couple_bottom 0 0 couple_pair
Vcouple  couple_top 0 dc 0 ac 1
Vscouple  couple_bottom 0 dc 0
Xdecap   decap_top 0 decouple_cap
Vdecap   decap_top 0 dc 0 ac 1
Xcsmall  csmall_top 0 csmall_bottom 0 0 cap_small
Vcsmall  csmall_top 0 dc 0 ac 1
Vscsmall  csmall_bottom 0 dc 0
Xclarge  clarge_top 0 clarge_bottom 0 0 cap_large
Vclarge  clarge_top 0 dc 0 ac 1
Vsclarge  clarge_bottom 0 dc 0

.control
op
let load_ohm = v(load_p) / 1m
let side_a_ohm = v(side_a) / 1m
let side_b_ohm = v(side_b) / 1m
let chain_ohm = v(chain_r) / 100u
let bias_ohm = v(bias_g1) / 10u
let sense_ohm = v(sense_p) / 10u
let small_ohm = v(small_a) / 100u
let large_chain_ohm = v(large_a) / 10u
let large_parallel_ohm = v(large_b) / 1m
print load_ohm side_a_ohm side_b_ohm chain_ohm bias_ohm sense_ohm small_ohm large_chain_ohm large_parallel_ohm
ac lin 1 10meg 10meg
let couple_pf = imag(i(vscouple)) / (2 * pi * 10meg) * 1e12
let decouple_pf = -imag(i(vdecap)) / (2 * pi * 10meg) * 1e12
let small_pf = imag(i(vscsmall)) / (2 * pi * 10meg) * 1e12
let large_pf = imag(i(vsclarge)) / (2 * pi * 10meg) * 1e12
print couple_pf decouple_pf small_pf large_pf
.endc
.end
