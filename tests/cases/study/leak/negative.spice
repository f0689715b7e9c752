* a capacitor of negative value
.subckt mixer lo_p lo_n if_p if_n vss
C0 lo_p if_p -1e-15
.ends
