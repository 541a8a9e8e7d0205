v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 280 120 280 {lab=lna_out}
N 120 280 120 240 {lab=lna_out}
N 60 240 120 240 {lab=lna_out}
N 120 240 180 240 {lab=lna_out}
N 60 180 120 180 {lab=rfp}
N 120 180 180 180 {lab=rfp}
N 120 180 120 120 {lab=rfp}
N 120 120 120 80 {lab=rfp}
N -20 120 120 120 {lab=rfp}
N 20 30 20 80 {lab=rfp}
N 220 30 220 80 {lab=rfp}
N 20 80 120 80 {lab=rfp}
N 120 80 220 80 {lab=rfp}
N 420 30 420 80 {lab=rfn}
N 620 30 620 80 {lab=rfn}
N 420 80 520 80 {lab=rfn}
N 520 80 620 80 {lab=rfn}
N 520 80 520 120 {lab=rfn}
N -100 0 -20 0 {lab=lop}
N 660 0 700 0 {lab=lop}
N 260 0 290 0 {lab=lon}
N 290 0 290 100 {lab=lon}
N 380 0 350 0 {lab=lon}
N 350 0 350 100 {lab=lon}
N 290 100 320 100 {lab=lon}
N 320 100 350 100 {lab=lon}
N 320 100 320 240 {lab=lon}
N 20 -30 20 -100 {lab=inp}
N 20 -100 420 -100 {lab=inp}
N 420 -30 420 -100 {lab=inp}
N 420 -100 760 -100 {lab=inp}
N 220 -30 220 -70 {lab=inn}
N 220 -70 620 -70 {lab=inn}
N 620 -30 620 -70 {lab=inn}
N 620 -70 760 -70 {lab=inn}
N 20 0 120 0 {lab=vss}
N 120 0 220 0 {lab=vss}
N 120 0 120 50 {lab=vss}
N 420 0 520 0 {lab=vss}
N 520 0 620 0 {lab=vss}
N 520 0 520 50 {lab=vss}
C {iopin.sym} -100 280 0 1 {name=p_lna_out lab=lna_out}
C {ipin.sym} -100 0 0 0 {name=p_lop lab=lop}
C {ipin.sym} 320 240 3 0 {name=p_lon lab=lon}
C {iopin.sym} 760 -100 0 0 {name=p_inp lab=inp}
C {iopin.sym} 760 -70 0 0 {name=p_inn lab=inn}
C {iopin.sym} -160 -200 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 60 210 2 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {cc, 2 pF in two plates} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 210 2 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_wire.sym} 180 80 0 0 {name=l2 sig_type=std_logic lab=rfp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 120 50 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ron under 30 ohm at slow, 0.3 V source} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 700 0 0 1 {name=l11 sig_type=std_logic lab=lop}
C {lab_pin.sym} 520 50 0 0 {name=l12 sig_type=std_logic lab=vss}
T {rfn switches balance the lo charge, no cap on rfn} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 1 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_wire.sym} 580 80 0 0 {name=l18 sig_type=std_logic lab=rfn}
C {sg13g2_pr/cap_cpara.sym} -20 150 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire to the quad} -110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 180 0 0 {name=l24 sig_type=std_logic lab=vss}
