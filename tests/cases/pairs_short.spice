* a capacitor line cut short
.subckt known a b vss
C1 a vss 10f
C2 b vss
.ends
