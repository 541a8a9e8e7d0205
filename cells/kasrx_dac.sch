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
N 20 -500 420 -500 {lab=vdd}
N 420 -500 820 -500 {lab=vdd}
N 820 -500 1220 -500 {lab=vdd}
N 1220 -500 1620 -500 {lab=vdd}
N 1620 -500 2020 -500 {lab=vdd}
N 2020 -500 2420 -500 {lab=vdd}
N 2420 -500 2820 -500 {lab=vdd}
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
N 0 -200 400 -200 {lab=inp}
N 400 -200 800 -200 {lab=inp}
N 800 -200 1200 -200 {lab=inp}
N 1200 -200 1600 -200 {lab=inp}
N 1600 -200 2000 -200 {lab=inp}
N -540 -160 40 -160 {lab=inn}
N 40 -160 180 -160 {lab=inn}
N 180 -160 580 -160 {lab=inn}
N 580 -160 980 -160 {lab=inn}
N 980 -160 1380 -160 {lab=inn}
N 1380 -160 1780 -160 {lab=inn}
N 1780 -160 2180 -160 {lab=inn}
N 2180 -160 2420 -160 {lab=inn}
N 2420 -160 2800 -160 {lab=inn}
N 20 -440 20 -470 {lab=vdd}
N 20 -470 20 -500 {lab=vdd}
N -20 -440 -40 -440 {lab=ibias}
N 20 -410 20 -350 {lab=d0}
N 0 -350 20 -350 {lab=d0}
N 20 -350 180 -350 {lab=d0}
N 0 -350 0 -330 {lab=d0}
N 180 -350 180 -330 {lab=d0}
N 0 -300 180 -300 {lab=vdd}
N -40 -300 -60 -300 {lab=b0b}
N 220 -300 240 -300 {lab=b0}
N 0 -270 0 -200 {lab=inp}
N 180 -270 180 -160 {lab=inn}
N 420 -440 420 -470 {lab=vdd}
N 420 -470 420 -500 {lab=vdd}
N 380 -440 360 -440 {lab=ibias}
N 420 -410 420 -350 {lab=d1}
N 400 -350 420 -350 {lab=d1}
N 420 -350 580 -350 {lab=d1}
N 400 -350 400 -330 {lab=d1}
N 580 -350 580 -330 {lab=d1}
N 400 -300 580 -300 {lab=vdd}
N 360 -300 340 -300 {lab=b1b}
N 620 -300 640 -300 {lab=b1}
N 400 -270 400 -200 {lab=inp}
N 580 -270 580 -160 {lab=inn}
N 820 -440 820 -470 {lab=vdd}
N 820 -470 820 -500 {lab=vdd}
N 780 -440 760 -440 {lab=ibias}
N 820 -410 820 -350 {lab=d2}
N 800 -350 820 -350 {lab=d2}
N 820 -350 980 -350 {lab=d2}
N 800 -350 800 -330 {lab=d2}
N 980 -350 980 -330 {lab=d2}
N 800 -300 980 -300 {lab=vdd}
N 760 -300 740 -300 {lab=b2b}
N 1020 -300 1040 -300 {lab=b2}
N 800 -270 800 -200 {lab=inp}
N 980 -270 980 -160 {lab=inn}
N 1220 -440 1220 -470 {lab=vdd}
N 1220 -470 1220 -500 {lab=vdd}
N 1180 -440 1160 -440 {lab=ibias}
N 1220 -410 1220 -350 {lab=d3}
N 1200 -350 1220 -350 {lab=d3}
N 1220 -350 1380 -350 {lab=d3}
N 1200 -350 1200 -330 {lab=d3}
N 1380 -350 1380 -330 {lab=d3}
N 1200 -300 1380 -300 {lab=vdd}
N 1160 -300 1140 -300 {lab=b3b}
N 1420 -300 1440 -300 {lab=b3}
N 1200 -270 1200 -200 {lab=inp}
N 1380 -270 1380 -160 {lab=inn}
N 1620 -440 1620 -470 {lab=vdd}
N 1620 -470 1620 -500 {lab=vdd}
N 1580 -440 1560 -440 {lab=ibias}
N 1620 -410 1620 -350 {lab=d4}
N 1600 -350 1620 -350 {lab=d4}
N 1620 -350 1780 -350 {lab=d4}
N 1600 -350 1600 -330 {lab=d4}
N 1780 -350 1780 -330 {lab=d4}
N 1600 -300 1780 -300 {lab=vdd}
N 1560 -300 1540 -300 {lab=b4b}
N 1820 -300 1840 -300 {lab=b4}
N 1600 -270 1600 -200 {lab=inp}
N 1780 -270 1780 -160 {lab=inn}
N 2020 -440 2020 -470 {lab=vdd}
N 2020 -470 2020 -500 {lab=vdd}
N 1980 -440 1960 -440 {lab=ibias}
N 2020 -410 2020 -350 {lab=d5}
N 2000 -350 2020 -350 {lab=d5}
N 2020 -350 2180 -350 {lab=d5}
N 2000 -350 2000 -330 {lab=d5}
N 2180 -350 2180 -330 {lab=d5}
N 2000 -300 2180 -300 {lab=vdd}
N 1960 -300 1940 -300 {lab=b5b}
N 2220 -300 2240 -300 {lab=b5}
N 2000 -270 2000 -200 {lab=inp}
N 2180 -270 2180 -160 {lab=inn}
N 2420 -440 2420 -470 {lab=vdd}
N 2420 -470 2420 -500 {lab=vdd}
N 2380 -440 2360 -440 {lab=ibias}
N 2420 -410 2420 -330 {lab=dz}
N 2420 -300 2500 -300 {lab=vdd}
N 2380 -300 2360 -300 {lab=vss}
N 2420 -270 2420 -160 {lab=inn}
N 2820 -440 2820 -470 {lab=vdd}
N 2820 -470 2820 -500 {lab=vdd}
N 2780 -440 2760 -440 {lab=ibias}
N 2820 -410 2820 -350 {lab=dh}
N 2800 -350 2820 -350 {lab=dh}
N 2820 -350 2980 -350 {lab=dh}
N 2800 -350 2800 -330 {lab=dh}
N 2980 -350 2980 -330 {lab=dh}
N 2800 -300 2980 -300 {lab=vdd}
N 2760 -300 2740 -300 {lab=halfb}
N 3020 -300 3040 -300 {lab=half}
N 2800 -270 2800 -160 {lab=inn}
N 2980 -270 2980 -240 {lab=vss}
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
N 440 120 440 90 {lab=vdd}
N 440 90 440 70 {lab=vdd}
N 440 220 440 250 {lab=vss}
N 440 250 440 280 {lab=vss}
N 440 150 440 170 {lab=b1b}
N 440 170 440 190 {lab=b1b}
N 440 170 480 170 {lab=b1b}
N 400 120 400 170 {lab=b1}
N 400 170 400 220 {lab=b1}
N 340 170 400 170 {lab=b1}
N 840 120 840 90 {lab=vdd}
N 840 90 840 70 {lab=vdd}
N 840 220 840 250 {lab=vss}
N 840 250 840 280 {lab=vss}
N 840 150 840 170 {lab=b2b}
N 840 170 840 190 {lab=b2b}
N 840 170 880 170 {lab=b2b}
N 800 120 800 170 {lab=b2}
N 800 170 800 220 {lab=b2}
N 740 170 800 170 {lab=b2}
N 1240 120 1240 90 {lab=vdd}
N 1240 90 1240 70 {lab=vdd}
N 1240 220 1240 250 {lab=vss}
N 1240 250 1240 280 {lab=vss}
N 1240 150 1240 170 {lab=b3b}
N 1240 170 1240 190 {lab=b3b}
N 1240 170 1280 170 {lab=b3b}
N 1200 120 1200 170 {lab=b3}
N 1200 170 1200 220 {lab=b3}
N 1140 170 1200 170 {lab=b3}
N 1640 120 1640 90 {lab=vdd}
N 1640 90 1640 70 {lab=vdd}
N 1640 220 1640 250 {lab=vss}
N 1640 250 1640 280 {lab=vss}
N 1640 150 1640 170 {lab=b4b}
N 1640 170 1640 190 {lab=b4b}
N 1640 170 1680 170 {lab=b4b}
N 1600 120 1600 170 {lab=b4}
N 1600 170 1600 220 {lab=b4}
N 1540 170 1600 170 {lab=b4}
N 2040 120 2040 90 {lab=vdd}
N 2040 90 2040 70 {lab=vdd}
N 2040 220 2040 250 {lab=vss}
N 2040 250 2040 280 {lab=vss}
N 2040 150 2040 170 {lab=b5b}
N 2040 170 2040 190 {lab=b5b}
N 2040 170 2080 170 {lab=b5b}
N 2000 120 2000 170 {lab=b5}
N 2000 170 2000 220 {lab=b5}
N 1940 170 2000 170 {lab=b5}
N 2840 120 2840 90 {lab=vdd}
N 2840 90 2840 70 {lab=vdd}
N 2840 220 2840 250 {lab=vss}
N 2840 250 2840 280 {lab=vss}
N 2840 150 2840 170 {lab=halfb}
N 2840 170 2840 190 {lab=halfb}
N 2840 170 2880 170 {lab=halfb}
N 2800 120 2800 170 {lab=half}
N 2800 170 2800 220 {lab=half}
N 2740 170 2800 170 {lab=half}
N 40 280 440 280 {lab=vss}
N 440 280 840 280 {lab=vss}
N 840 280 1240 280 {lab=vss}
N 1240 280 1640 280 {lab=vss}
N 1640 280 2040 280 {lab=vss}
N 2040 280 2840 280 {lab=vss}
C {iopin.sym} -500 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -540 -200 0 1 {name=p3 lab=inp}
C {iopin.sym} -540 -160 0 1 {name=p4 lab=inn}
C {iopin.sym} -500 -380 0 1 {name=p5 lab=ibias}
C {ipin.sym} 1940 170 0 0 {name=p6 lab=b5}
C {ipin.sym} 1540 170 0 0 {name=p7 lab=b4}
C {ipin.sym} 1140 170 0 0 {name=p8 lab=b3}
C {ipin.sym} 740 170 0 0 {name=p9 lab=b2}
C {ipin.sym} 340 170 0 0 {name=p10 lab=b1}
C {ipin.sym} -60 170 0 0 {name=p11 lab=b0}
C {ipin.sym} 2740 170 0 0 {name=p12 lab=half}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 1 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 -300 2 0 {name=l43 sig_type=std_logic lab=b0}
C {lab_wire.sym} 100 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 120 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 70 3 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 220 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 80 170 2 0 {name=l45 sig_type=std_logic lab=b0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MU1 l=2u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.285p ps=4.36u pd=2.26u}
C {lab_pin.sym} 360 -440 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 420 -390 0 0 {name=l53 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 -300 0 0 {name=l59 sig_type=std_logic lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 1 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 640 -300 2 0 {name=l63 sig_type=std_logic lab=b1}
C {lab_wire.sym} 500 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 70 3 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 480 170 2 0 {name=l65 sig_type=std_logic lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=MU2 l=2u w=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.795p ad=0.57p ps=6.62u pd=4.52u}
C {lab_pin.sym} 760 -440 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 820 -390 0 0 {name=l73 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 -300 0 0 {name=l79 sig_type=std_logic lab=b2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1040 -300 2 0 {name=l83 sig_type=std_logic lab=b2}
C {lab_wire.sym} 900 -300 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 120 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 70 3 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 220 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 880 170 2 0 {name=l85 sig_type=std_logic lab=b2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MU3 l=2u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.365p ad=1.14p ps=11.14u pd=9.04u}
C {lab_pin.sym} 1160 -440 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1220 -390 0 0 {name=l93 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 -300 0 0 {name=l99 sig_type=std_logic lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 1 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 -300 2 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_wire.sym} 1300 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 120 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1240 70 3 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 170 2 0 {name=l105 sig_type=std_logic lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=MU4 l=2u w=12u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.505p ad=2.28p ps=20.18u pd=18.08u}
C {lab_pin.sym} 1560 -440 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1620 -390 0 0 {name=l113 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1540 -300 0 0 {name=l119 sig_type=std_logic lab=b4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 1 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1840 -300 2 0 {name=l123 sig_type=std_logic lab=b4}
C {lab_wire.sym} 1700 -300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 120 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1640 70 3 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 220 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1680 170 2 0 {name=l125 sig_type=std_logic lab=b4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MU5 l=2u w=24u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.785p ad=4.56p ps=38.26u pd=36.16u}
C {lab_pin.sym} 1960 -440 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 2020 -390 0 0 {name=l133 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -300 0 0 {name=MSP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1940 -300 0 0 {name=l139 sig_type=std_logic lab=b5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 1 {name=MSN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2240 -300 2 0 {name=l143 sig_type=std_logic lab=b5}
C {lab_wire.sym} 2100 -300 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 120 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 70 3 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 220 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2080 170 2 0 {name=l145 sig_type=std_logic lab=b5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -440 0 0 {name=MUZ l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2360 -440 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 2420 -370 0 0 {name=l153 sig_type=std_logic lab=dz}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MSZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2360 -300 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -300 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -440 0 0 {name=MUH l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2760 -440 0 0 {name=l163 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 2820 -390 0 0 {name=l161 sig_type=std_logic lab=dh}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -300 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2740 -300 0 0 {name=l167 sig_type=std_logic lab=halfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 1 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3040 -300 2 0 {name=l171 sig_type=std_logic lab=half}
C {lab_wire.sym} 2900 -300 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -240 3 0 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 120 0 0 {name=MIPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2840 70 3 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 220 0 0 {name=MINH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2880 170 2 0 {name=l177 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 40 280 0 0 {name=l180 sig_type=std_logic lab=vss}
