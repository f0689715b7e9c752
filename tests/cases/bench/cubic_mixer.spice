* ==================================================================
* cubic_mixer.spice  Cubic mixer and kit stand-ins for bench decks
* ==================================================================
* The IF pair is (gain x + cube x^3) cos(wLO t) about 0.9 V, x across
* the RF pins, so the decks read a known 1 dB point without the kit.

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
Rbias ibias vss 1k
Bp if_p vss v = 0.9 + 0.25*(gain*v(rf_p,rf_n) + cube*v(rf_p,rf_n)*v(rf_p,rf_n)*v(rf_p,rf_n))*v(lo_p,lo_n)/vlo
Bn if_n vss v = 0.9 - 0.25*(gain*v(rf_p,rf_n) + cube*v(rf_p,rf_n)*v(rf_p,rf_n)*v(rf_p,rf_n))*v(lo_p,lo_n)/vlo
.ends

* bias replicas of 1 kohm and 1 pF
.subckt sky130_fd_pr__res_high_po a b sub W=1 L=1
R1 a b 1k
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1
C1 a b 1p
.ends
