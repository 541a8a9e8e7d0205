v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 110 {lab=sa}
N 180 30 180 110 {lab=sb}
N 360 30 360 110 {lab=sc}
N 540 30 540 110 {lab=sd}
N 60 0 80 0 {lab=iref}
N 80 0 120 0 {lab=iref}
N 120 0 140 0 {lab=iref}
N 80 0 80 -140 {lab=iref}
N 120 0 120 60 {lab=iref}
N 120 60 320 60 {lab=iref}
N 320 60 500 60 {lab=iref}
N 320 60 320 0 {lab=iref}
N 500 60 500 0 {lab=iref}
N -100 -140 20 -140 {lab=iref}
N 20 -140 80 -140 {lab=iref}
N 20 -110 20 -140 {lab=iref}
N 20 -50 20 -40 {lab=ng}
N 20 -40 20 -30 {lab=ng}
N 20 -40 -120 -40 {lab=ng}
N -120 -40 -120 60 {lab=ng}
N -120 60 -120 220 {lab=ng}
N -120 60 -200 60 {lab=ng}
N -200 60 -320 60 {lab=ng}
N 60 140 100 140 {lab=ng}
N 100 140 140 140 {lab=ng}
N 100 140 100 220 {lab=ng}
N -120 220 100 220 {lab=ng}
N 100 220 320 220 {lab=ng}
N 320 220 500 220 {lab=ng}
N 320 220 320 140 {lab=ng}
N 500 220 500 140 {lab=ng}
N 20 0 -50 0 {lab=vss}
N 180 0 250 0 {lab=vss}
N 360 0 430 0 {lab=vss}
N 540 0 610 0 {lab=vss}
N 20 140 0 140 {lab=vss}
N 0 140 0 170 {lab=vss}
N 0 170 20 170 {lab=vss}
N 20 170 20 190 {lab=vss}
N 180 140 200 140 {lab=vss}
N 200 140 200 170 {lab=vss}
N 200 170 180 170 {lab=vss}
N 180 170 180 190 {lab=vss}
N 360 140 380 140 {lab=vss}
N 380 140 380 170 {lab=vss}
N 380 170 360 170 {lab=vss}
N 360 170 360 190 {lab=vss}
N 540 140 560 140 {lab=vss}
N 560 140 560 170 {lab=vss}
N 560 170 540 170 {lab=vss}
N 540 170 540 190 {lab=vss}
N 180 -30 180 -200 {lab=tia}
N 180 -200 220 -200 {lab=tia}
N 360 -30 360 -200 {lab=dac}
N 360 -200 400 -200 {lab=dac}
N 540 -30 540 -100 {lab=pa}
N 540 -100 540 -150 {lab=pa}
N 540 -100 640 -100 {lab=pa}
N 640 -100 640 -300 {lab=pa}
N 580 -300 640 -300 {lab=pa}
N 640 -300 680 -300 {lab=pa}
N 540 -210 540 -240 {lab=pg}
N 540 -240 540 -270 {lab=pg}
N 540 -240 460 -240 {lab=pg}
N 540 -300 470 -300 {lab=vdd}
N 540 -390 540 -330 {lab=se}
N 540 -420 520 -420 {lab=vdd}
N 520 -420 520 -450 {lab=vdd}
N 520 -450 540 -450 {lab=vdd}
N 720 -420 740 -420 {lab=vdd}
N 740 -420 740 -450 {lab=vdd}
N 740 -450 720 -450 {lab=vdd}
N 720 -390 720 -330 {lab=sf}
N 720 -300 790 -300 {lab=vdd}
N 580 -420 630 -420 {lab=pg}
N 630 -420 680 -420 {lab=pg}
N 630 -450 630 -420 {lab=pg}
N 540 -450 540 -530 {lab=vdd}
N 540 -530 630 -530 {lab=vdd}
N 630 -530 720 -530 {lab=vdd}
N 720 -530 720 -450 {lab=vdd}
N 630 -530 630 -510 {lab=vdd}
N 720 -270 720 -220 {lab=lna}
N 720 -220 780 -220 {lab=lna}
C {iopin.sym} -300 -560 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -530 0 1 {name=p_vss lab=vss}
C {iopin.sym} -100 -140 0 1 {name=p_iref lab=iref}
C {iopin.sym} 780 -220 0 0 {name=p_lna lab=lna}
C {iopin.sym} 220 -200 0 0 {name=p_tia lab=tia}
C {iopin.sym} 400 -200 0 0 {name=p_dac lab=dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 140 0 1 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {reference, 10 uA} -40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 1 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/rsil.sym} 20 -80 0 0 {name=R1 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
T {15k sets the drain of the mirror at about 0.15 V} -300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 140 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {tia sink} 190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 140 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {dac sink} 370 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -420 0 1 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {lna source} 560 -590 0 0 0.2 0.2 {}
T {27 fingers against 2 in M9 give 135 uA, of which the reference in kasrx_lna passes all but about 4 uA} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 1 {name=M10 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {sg13g2_pr/rsil.sym} 540 -180 0 0 {name=R2 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=M11 l=2u w=108u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.12p ad=21.12p ps=122.56u pd=122.56u}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M12 l=1u w=216u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.24p ad=41.04p ps=245.12u pd=236.52u}
C {sg13g2_pr/cap_cmim.sym} -200 90 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {filter} -230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 630 -480 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -320 90 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {gate lines} -360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -210 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=sa}
C {lab_wire.sym} 180 90 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_wire.sym} 360 90 0 0 {name=l3 sig_type=std_logic lab=sc}
C {lab_wire.sym} 540 90 0 0 {name=l4 sig_type=std_logic lab=sd}
C {lab_wire.sym} -40 -40 0 0 {name=l5 sig_type=std_logic lab=ng}
C {lab_pin.sym} -50 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 190 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 190 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -100 0 0 {name=l16 sig_type=std_logic lab=pa}
C {lab_wire.sym} 510 -240 0 0 {name=l17 sig_type=std_logic lab=pg}
C {lab_wire.sym} 670 -420 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 460 -180 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 540 -360 0 0 {name=l21 sig_type=std_logic lab=se}
C {lab_wire.sym} 720 -360 0 0 {name=l22 sig_type=std_logic lab=sf}
C {lab_pin.sym} 790 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -530 0 0 {name=l24 sig_type=std_logic lab=vdd}
