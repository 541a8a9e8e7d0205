v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -200 80 0 0 {name=p_iref lab=iref}
C {iopin.sym} -200 120 0 0 {name=p_lna lab=lna}
C {iopin.sym} -200 160 0 0 {name=p_tia lab=tia}
C {iopin.sym} -200 200 0 0 {name=p_dac lab=dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference, 10 uA} 70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=sa}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 520 0 0 0 {name=R1 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=ng}
T {15k sets the drain of the mirror at about 0.15 V} 590 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 800 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=tia}
C {lab_pin.sym} 1060 30 0 0 {name=l16 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tia sink} 1110 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 30 0 0 {name=l24 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {dac sink} 1630 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1840 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 170 0 0 {name=l31 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 230 0 0 {name=l32 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 280 230 0 0 {name=l35 sig_type=std_logic lab=se}
C {lab_pin.sym} 280 170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 200 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {lna source} 330 245 0 0 0.2 0.2 {}
T {27 fingers against 2 in M9 give 135 uA, of which the reference in kasrx_lna passes all but about 4 uA} 1110 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M10 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 540 230 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 170 0 0 {name=l40 sig_type=std_logic lab=se}
C {lab_pin.sym} 500 200 0 0 {name=l41 sig_type=std_logic lab=pa}
C {lab_pin.sym} 540 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rsil.sym} 780 200 0 0 {name=R2 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 230 0 0 {name=l44 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M11 l=2u w=108u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.12p ad=21.12p ps=122.56u pd=122.56u}
C {lab_pin.sym} 1060 230 0 0 {name=l45 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1060 170 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M12 l=1u w=216u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.24p ad=41.04p ps=245.12u pd=236.52u}
C {lab_pin.sym} 1320 230 0 0 {name=l49 sig_type=std_logic lab=lna}
C {lab_pin.sym} 1320 170 0 0 {name=l50 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1280 200 0 0 {name=l51 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1320 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l53 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1560 230 0 0 {name=l54 sig_type=std_logic lab=vss}
T {filter} 1630 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 200 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l56 sig_type=std_logic lab=pg}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 0 430 0 0 {name=l58 sig_type=std_logic lab=vss}
T {gate lines} 70 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 260 430 0 0 {name=l60 sig_type=std_logic lab=vss}
