v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p_lna_out lab=lna_out}
C {ipin.sym} -200 40 0 0 {name=p_lop lab=lop}
C {ipin.sym} -200 80 0 0 {name=p_lon lab=lon}
C {iopin.sym} -200 120 0 0 {name=p_inp lab=inp}
C {iopin.sym} -200 160 0 0 {name=p_inn lab=inn}
C {iopin.sym} -200 200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=lna_out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rfp}
T {cc, 2 pF in two plates} 70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=lna_out}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=rfp}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=lop}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ron under 30 ohm at slow, 0.3 V source} 590 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=lop}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {rfn switches balance the lo charge, no cap on rfn} 850 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 30 0 0 {name=l14 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 30 0 0 {name=l18 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1280 0 0 0 {name=l19 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1320 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l21 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1560 30 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire to the quad} 1630 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=vss}
