* pnp: delta-VBE and saturation-current ratio of the one-to-eight pnp arrays
* ------------------------------------------------------------------
* Base and collector are at ground, so each group is a diode. Equal emitter
* currents of 0.3 uA, a hundredth of the knee current of one small unit, give the
* delta-VBE; an equal emitter-base voltage gives the ratio of the groups'
* saturation currents. Each measurement has a copy of its array to itself.

Xsmall   small_a small_b 0 0 pnp_octet
Ismalla  0 small_a dc 300n
Ismallb  0 small_b dc 300n
Xsmallv  small_va small_vb 0 0 pnp_octet
Vsmalla  small_va 0 dc 0.6
Vsmallb  small_vb 0 dc 0.6

Xlarge   large_a large_b 0 0 pnp_octet_large
Ilargea  0 large_a dc 300n
Ilargeb  0 large_b dc 300n
Xlargev  large_va large_vb 0 0 pnp_octet_large
Vlargea  large_va 0 dc 0.6
Vlargeb  large_vb 0 dc 0.6

.control
op
let small_delta_vbe_mv = (v(small_a) - v(small_b)) * 1000
let small_is_ratio = i(vsmallb) / i(vsmalla)
let large_delta_vbe_mv = (v(large_a) - v(large_b)) * 1000
let large_is_ratio = i(vlargeb) / i(vlargea)
print small_delta_vbe_mv small_is_ratio large_delta_vbe_mv large_is_ratio
.endc
.end
