* a capacitor line without its value
.subckt mixer lo_p lo_n if_p if_n vss
C0 lo_p if_p
.ends
