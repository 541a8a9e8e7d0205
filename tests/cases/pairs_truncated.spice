* a netlist cut off inside its subcircuit
.subckt known a b vss
C1 a vss 10f
C2 b vss 9.5f
