* a capacitor value that is no number
.subckt known a b vss
C1 a vss 10f
C2 b vss 9.5x
.ends
