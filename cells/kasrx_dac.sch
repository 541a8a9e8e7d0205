v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N units go to inp and 63 - N plus the fixed unit to inn, so inp - inn is 2c units (3c mV at the tia output) for code c = N - 32} -400 -700 0 0 0.25 0.25 {}
T {half puts one more unit on inn during the search (-1.5 mV, half an lsb), and the unit is dumped to vss otherwise} -400 -670 0 0 0.25 0.25 {}
T {diode of 18 unit fingers, 0.56 uA a unit, sized for the 3.2 kOhm rf and an ota loop gain near 8} -520 -580 0 0 0.25 0.25 {}
T {sinks return 64 units, so rf carries no dc current at any code with half off} -300 15 0 0 0.25 0.25 {}
T {units 0.75u/2u, long for matching} 0 -550 0 0 0.25 0.25 {}
T {switches 4u, 2u and 1u with the group current} -540 -310 0 0 0.25 0.25 {}
N -500 -500 -420 -500 {lab=vdd}
N -420 -500 -280 -500 {lab=vdd}
N -280 -500 20 -500 {lab=vdd}
N 20 -500 260 -500 {lab=vdd}
N 260 -500 500 -500 {lab=vdd}
N 500 -500 740 -500 {lab=vdd}
N 740 -500 980 -500 {lab=vdd}
N 980 -500 1220 -500 {lab=vdd}
N 1220 -500 1460 -500 {lab=vdd}
N 1460 -500 1700 -500 {lab=vdd}
N -420 -440 -420 -470 {lab=vdd}
N -420 -470 -420 -500 {lab=vdd}
N -280 -440 -280 -470 {lab=vdd}
N -280 -470 -280 -500 {lab=vdd}
N -380 -440 -360 -440 {lab=ibias}
N -360 -440 -320 -440 {lab=ibias}
N -420 -410 -420 -380 {lab=ibias}
N -420 -380 -360 -380 {lab=ibias}
N -360 -380 -360 -440 {lab=ibias}
N -500 -380 -420 -380 {lab=ibias}
N -280 -410 -280 -380 {lab=vbn}
N -280 -90 -280 -120 {lab=vbn}
N -280 -120 -240 -120 {lab=vbn}
N -240 -120 -240 -60 {lab=vbn}
N -240 -60 -180 -60 {lab=vbn}
N 80 -60 100 -60 {lab=vbn}
N -280 -60 -280 -30 {lab=vss}
N -280 -30 -280 0 {lab=vss}
N -140 -60 -140 -30 {lab=vss}
N -140 -30 -140 0 {lab=vss}
N 40 -60 40 -30 {lab=vss}
N 40 -30 40 0 {lab=vss}
N -500 0 -280 0 {lab=vss}
N -280 0 -140 0 {lab=vss}
N -140 0 40 0 {lab=vss}
N -140 -90 -140 -200 {lab=inp}
N 40 -90 40 -160 {lab=inn}
N -540 -200 -140 -200 {lab=inp}
N -140 -200 0 -200 {lab=inp}
N 0 -200 240 -200 {lab=inp}
N 240 -200 480 -200 {lab=inp}
N 480 -200 720 -200 {lab=inp}
N 720 -200 960 -200 {lab=inp}
N 960 -200 1200 -200 {lab=inp}
N -540 -160 40 -160 {lab=inn}
N 40 -160 280 -160 {lab=inn}
N 280 -160 520 -160 {lab=inn}
N 520 -160 760 -160 {lab=inn}
N 760 -160 1000 -160 {lab=inn}
N 1000 -160 1240 -160 {lab=inn}
N 1240 -160 1460 -160 {lab=inn}
N 1460 -160 1680 -160 {lab=inn}
N 20 -440 20 -470 {lab=vdd}
N 20 -470 20 -500 {lab=vdd}
N -20 -440 -40 -440 {lab=ibias}
N 20 -410 20 -350 {lab=d0}
N 0 -350 20 -350 {lab=d0}
N 20 -350 40 -350 {lab=d0}
N 0 -350 0 -330 {lab=d0}
N 40 -350 40 -330 {lab=d0}
N 0 -300 40 -300 {lab=vdd}
N -40 -300 -60 -300 {lab=b0b}
N 80 -300 100 -300 {lab=b0}
N 0 -270 0 -200 {lab=inp}
N 40 -270 40 -160 {lab=inn}
N 260 -440 260 -470 {lab=vdd}
N 260 -470 260 -500 {lab=vdd}
N 220 -440 200 -440 {lab=ibias}
N 260 -410 260 -350 {lab=d1}
N 240 -350 260 -350 {lab=d1}
N 260 -350 280 -350 {lab=d1}
N 240 -350 240 -330 {lab=d1}
N 280 -350 280 -330 {lab=d1}
N 240 -300 280 -300 {lab=vdd}
N 200 -300 180 -300 {lab=b1b}
N 320 -300 340 -300 {lab=b1}
N 240 -270 240 -200 {lab=inp}
N 280 -270 280 -160 {lab=inn}
N 500 -440 500 -470 {lab=vdd}
N 500 -470 500 -500 {lab=vdd}
N 460 -440 440 -440 {lab=ibias}
N 500 -410 500 -350 {lab=d2}
N 480 -350 500 -350 {lab=d2}
N 500 -350 520 -350 {lab=d2}
N 480 -350 480 -330 {lab=d2}
N 520 -350 520 -330 {lab=d2}
N 480 -300 520 -300 {lab=vdd}
N 440 -300 420 -300 {lab=b2b}
N 560 -300 580 -300 {lab=b2}
N 480 -270 480 -200 {lab=inp}
N 520 -270 520 -160 {lab=inn}
N 740 -440 740 -470 {lab=vdd}
N 740 -470 740 -500 {lab=vdd}
N 700 -440 680 -440 {lab=ibias}
N 740 -410 740 -350 {lab=d3}
N 720 -350 740 -350 {lab=d3}
N 740 -350 760 -350 {lab=d3}
N 720 -350 720 -330 {lab=d3}
N 760 -350 760 -330 {lab=d3}
N 720 -300 760 -300 {lab=vdd}
N 680 -300 660 -300 {lab=b3b}
N 800 -300 820 -300 {lab=b3}
N 720 -270 720 -200 {lab=inp}
N 760 -270 760 -160 {lab=inn}
N 980 -440 980 -470 {lab=vdd}
N 980 -470 980 -500 {lab=vdd}
N 940 -440 920 -440 {lab=ibias}
N 980 -410 980 -350 {lab=d4}
N 960 -350 980 -350 {lab=d4}
N 980 -350 1000 -350 {lab=d4}
N 960 -350 960 -330 {lab=d4}
N 1000 -350 1000 -330 {lab=d4}
N 960 -300 1000 -300 {lab=vdd}
N 920 -300 900 -300 {lab=b4b}
N 1040 -300 1060 -300 {lab=b4}
N 960 -270 960 -200 {lab=inp}
N 1000 -270 1000 -160 {lab=inn}
N 1220 -440 1220 -470 {lab=vdd}
N 1220 -470 1220 -500 {lab=vdd}
N 1180 -440 1160 -440 {lab=ibias}
N 1220 -410 1220 -350 {lab=d5}
N 1200 -350 1220 -350 {lab=d5}
N 1220 -350 1240 -350 {lab=d5}
N 1200 -350 1200 -330 {lab=d5}
N 1240 -350 1240 -330 {lab=d5}
N 1200 -300 1240 -300 {lab=vdd}
N 1160 -300 1140 -300 {lab=b5b}
N 1280 -300 1300 -300 {lab=b5}
N 1200 -270 1200 -200 {lab=inp}
N 1240 -270 1240 -160 {lab=inn}
N 1460 -440 1460 -470 {lab=vdd}
N 1460 -470 1460 -500 {lab=vdd}
N 1420 -440 1400 -440 {lab=ibias}
N 1460 -410 1460 -330 {lab=dz}
N 1460 -300 1490 -300 {lab=vdd}
N 1420 -300 1400 -300 {lab=vss}
N 1460 -270 1460 -160 {lab=inn}
N 1700 -440 1700 -470 {lab=vdd}
N 1700 -470 1700 -500 {lab=vdd}
N 1660 -440 1640 -440 {lab=ibias}
N 1700 -410 1700 -350 {lab=dh}
N 1680 -350 1700 -350 {lab=dh}
N 1700 -350 1720 -350 {lab=dh}
N 1680 -350 1680 -330 {lab=dh}
N 1720 -350 1720 -330 {lab=dh}
N 1680 -300 1720 -300 {lab=vdd}
N 1640 -300 1620 -300 {lab=halfb}
N 1760 -300 1780 -300 {lab=half}
N 1680 -270 1680 -160 {lab=inn}
N 1720 -270 1720 -240 {lab=vss}
N 40 120 40 90 {lab=vdd}
N 40 90 40 70 {lab=vdd}
N 40 220 40 250 {lab=vss}
N 40 250 40 280 {lab=vss}
N 40 150 40 170 {lab=b0b}
N 40 170 40 190 {lab=b0b}
N 40 170 80 170 {lab=b0b}
N 0 120 0 170 {lab=b0}
N 0 170 0 220 {lab=b0}
N -60 170 0 170 {lab=b0}
N 280 120 280 90 {lab=vdd}
N 280 90 280 70 {lab=vdd}
N 280 220 280 250 {lab=vss}
N 280 250 280 280 {lab=vss}
N 280 150 280 170 {lab=b1b}
N 280 170 280 190 {lab=b1b}
N 280 170 320 170 {lab=b1b}
N 240 120 240 170 {lab=b1}
N 240 170 240 220 {lab=b1}
N 180 170 240 170 {lab=b1}
N 520 120 520 90 {lab=vdd}
N 520 90 520 70 {lab=vdd}
N 520 220 520 250 {lab=vss}
N 520 250 520 280 {lab=vss}
N 520 150 520 170 {lab=b2b}
N 520 170 520 190 {lab=b2b}
N 520 170 560 170 {lab=b2b}
N 480 120 480 170 {lab=b2}
N 480 170 480 220 {lab=b2}
N 420 170 480 170 {lab=b2}
N 760 120 760 90 {lab=vdd}
N 760 90 760 70 {lab=vdd}
N 760 220 760 250 {lab=vss}
N 760 250 760 280 {lab=vss}
N 760 150 760 170 {lab=b3b}
N 760 170 760 190 {lab=b3b}
N 760 170 800 170 {lab=b3b}
N 720 120 720 170 {lab=b3}
N 720 170 720 220 {lab=b3}
N 660 170 720 170 {lab=b3}
N 1000 120 1000 90 {lab=vdd}
N 1000 90 1000 70 {lab=vdd}
N 1000 220 1000 250 {lab=vss}
N 1000 250 1000 280 {lab=vss}
N 1000 150 1000 170 {lab=b4b}
N 1000 170 1000 190 {lab=b4b}
N 1000 170 1040 170 {lab=b4b}
N 960 120 960 170 {lab=b4}
N 960 170 960 220 {lab=b4}
N 900 170 960 170 {lab=b4}
N 1240 120 1240 90 {lab=vdd}
N 1240 90 1240 70 {lab=vdd}
N 1240 220 1240 250 {lab=vss}
N 1240 250 1240 280 {lab=vss}
N 1240 150 1240 170 {lab=b5b}
N 1240 170 1240 190 {lab=b5b}
N 1240 170 1280 170 {lab=b5b}
N 1200 120 1200 170 {lab=b5}
N 1200 170 1200 220 {lab=b5}
N 1140 170 1200 170 {lab=b5}
N 1720 120 1720 90 {lab=vdd}
N 1720 90 1720 70 {lab=vdd}
N 1720 220 1720 250 {lab=vss}
N 1720 250 1720 280 {lab=vss}
N 1720 150 1720 170 {lab=halfb}
N 1720 170 1720 190 {lab=halfb}
N 1720 170 1760 170 {lab=halfb}
N 1680 120 1680 170 {lab=half}
N 1680 170 1680 220 {lab=half}
N 1620 170 1680 170 {lab=half}
N 40 280 280 280 {lab=vss}
N 280 280 520 280 {lab=vss}
N 520 280 760 280 {lab=vss}
N 760 280 1000 280 {lab=vss}
N 1000 280 1240 280 {lab=vss}
N 1240 280 1720 280 {lab=vss}
C {iopin.sym} -500 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -540 -200 0 1 {name=p3 lab=inp}
C {iopin.sym} -540 -160 0 1 {name=p4 lab=inn}
C {iopin.sym} -500 -380 0 1 {name=p5 lab=ibias}
C {ipin.sym} 1140 170 0 0 {name=p6 lab=b5}
C {ipin.sym} 900 170 0 0 {name=p7 lab=b4}
C {ipin.sym} 660 170 0 0 {name=p8 lab=b3}
C {ipin.sym} 420 170 0 0 {name=p9 lab=b2}
C {ipin.sym} 180 170 0 0 {name=p10 lab=b1}
C {ipin.sym} -60 170 0 0 {name=p11 lab=b0}
C {ipin.sym} 1620 170 0 0 {name=p12 lab=half}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 1 {name=MBD l=2u w=13.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.79p ad=2.565p ps=22.44u pd=20.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=MRP l=2u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.365p ad=1.14p ps=11.14u pd=9.04u}
C {lab_pin.sym} -280 -380 3 0 {name=l17 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -60 0 1 {name=MRN l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_wire.sym} -260 -120 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 0 0 {name=MKP l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 1 {name=MKN l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 100 -60 2 0 {name=l31 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MU0 l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} -40 -440 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 20 -390 0 0 {name=l33 sig_type=std_logic lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -60 -300 0 0 {name=l39 sig_type=std_logic lab=b0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 1 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 100 -300 2 0 {name=l43 sig_type=std_logic lab=b0}
C {lab_wire.sym} 20 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 120 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 70 3 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 220 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 80 170 2 0 {name=l45 sig_type=std_logic lab=b0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -440 0 0 {name=MU1 l=2u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.285p ps=4.36u pd=2.26u}
C {lab_pin.sym} 200 -440 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 260 -390 0 0 {name=l53 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 180 -300 0 0 {name=l59 sig_type=std_logic lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 -300 2 0 {name=l63 sig_type=std_logic lab=b1}
C {lab_wire.sym} 260 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 70 3 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 170 2 0 {name=l65 sig_type=std_logic lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -440 0 0 {name=MU2 l=2u w=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.795p ad=0.57p ps=6.62u pd=4.52u}
C {lab_pin.sym} 440 -440 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 500 -390 0 0 {name=l73 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -300 0 0 {name=l79 sig_type=std_logic lab=b2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 -300 2 0 {name=l83 sig_type=std_logic lab=b2}
C {lab_wire.sym} 500 -300 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 70 3 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 560 170 2 0 {name=l85 sig_type=std_logic lab=b2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -440 0 0 {name=MU3 l=2u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.365p ad=1.14p ps=11.14u pd=9.04u}
C {lab_pin.sym} 680 -440 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 740 -390 0 0 {name=l93 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 660 -300 0 0 {name=l99 sig_type=std_logic lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 1 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -300 2 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_wire.sym} 740 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 120 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 760 70 3 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 800 170 2 0 {name=l105 sig_type=std_logic lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -440 0 0 {name=MU4 l=2u w=12u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.505p ad=2.28p ps=20.18u pd=18.08u}
C {lab_pin.sym} 920 -440 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 980 -390 0 0 {name=l113 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 900 -300 0 0 {name=l119 sig_type=std_logic lab=b4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 1 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1060 -300 2 0 {name=l123 sig_type=std_logic lab=b4}
C {lab_wire.sym} 980 -300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 120 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 70 3 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1040 170 2 0 {name=l125 sig_type=std_logic lab=b4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MU5 l=2u w=24u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.785p ad=4.56p ps=38.26u pd=36.16u}
C {lab_pin.sym} 1160 -440 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1220 -390 0 0 {name=l133 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 0 {name=MSP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 -300 0 0 {name=l139 sig_type=std_logic lab=b5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 1 {name=MSN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1300 -300 2 0 {name=l143 sig_type=std_logic lab=b5}
C {lab_wire.sym} 1220 -300 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 120 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1240 70 3 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 170 2 0 {name=l145 sig_type=std_logic lab=b5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -440 0 0 {name=MUZ l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1400 -440 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1460 -370 0 0 {name=l153 sig_type=std_logic lab=dz}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=MSZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1400 -300 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 -300 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -440 0 0 {name=MUH l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1640 -440 0 0 {name=l163 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1700 -390 0 0 {name=l161 sig_type=std_logic lab=dh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -300 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -300 0 0 {name=l167 sig_type=std_logic lab=halfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 1 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 -300 2 0 {name=l171 sig_type=std_logic lab=half}
C {lab_wire.sym} 1700 -300 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -240 3 0 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=MIPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 70 3 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=MINH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1760 170 2 0 {name=l177 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 40 280 0 0 {name=l180 sig_type=std_logic lab=vss}
