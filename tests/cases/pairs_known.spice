* two pairs of known capacitance: a and b differ by 0.5 fF on 14.3 fF, c and d by 5 fF on 27.5 fF
.subckt known a b c d vss
X1 a c vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
X2 b d vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
C1 a vss 10f
C2 b vss 9.5f
C3 a b 2f
C4 a c 1.5e-15
C5 b d 1.5f
C6 c vss 20f
C7 d vss 25f
C8 c d 0.001p
C9 a net_1_25_n2 0.8f
C10 b net_n3_n2 8e-16
.ends
