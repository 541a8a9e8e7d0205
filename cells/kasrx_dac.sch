v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=b5}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=b4}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=b3}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=b2}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=b1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=b0}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=half}
T {N units go to inp and 63 - N plus the fixed unit to inn, so inp - inn is 2c units (3c mV at the tia output) for code c = N - 32} -400 -700 0 0 0.25 0.25 {}
T {half puts one more unit on inn during the search (-1.5 mV, half an lsb), and the unit is dumped to vss otherwise} -400 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MBD l=2u w=13.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.79p ad=2.565p ps=22.44u pd=20.34u}
C {lab_pin.sym} -380 -370 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 -430 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {diode of 18 unit fingers, 0.56 uA a unit, sized for the 3.2 kOhm rf and an ota loop gain near 8} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MRP l=2u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.365p ad=1.14p ps=11.14u pd=9.04u}
C {lab_pin.sym} -380 -170 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 -230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MRN l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} -380 -30 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MKP l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} -380 170 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -380 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MKN l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} -180 170 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 200 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sinks return 64 units, so rf carries no dc current at any code with half off} -400 280 0 0 0.25 0.25 {}
T {units 0.75u/2u, long for matching} 0 -480 0 0 0.25 0.25 {}
T {switches 4u, 2u and 1u with the group current} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MU0 l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 20 -370 0 0 {name=l33 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 -430 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -170 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -230 0 0 {name=l38 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 -200 0 0 {name=l39 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 -200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -170 0 0 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -230 0 0 {name=l42 sig_type=std_logic lab=d0}
C {lab_pin.sym} 80 -200 0 0 {name=l43 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 30 0 0 {name=l45 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l47 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 130 0 0 {name=l49 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 190 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l51 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=MU1 l=2u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.285p ps=4.36u pd=2.26u}
C {lab_pin.sym} 260 -370 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 260 -430 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 -400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 -170 0 0 {name=l57 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 -230 0 0 {name=l58 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -200 0 0 {name=l59 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 260 -200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 360 -170 0 0 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 -230 0 0 {name=l62 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -200 0 0 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 360 -200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 30 0 0 {name=l65 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 260 -30 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 260 130 0 0 {name=l69 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 260 190 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l71 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 160 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MU2 l=2u w=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.795p ad=0.57p ps=6.62u pd=4.52u}
C {lab_pin.sym} 500 -370 0 0 {name=l73 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 -430 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -400 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 -400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 -170 0 0 {name=l77 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 -230 0 0 {name=l78 sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 -200 0 0 {name=l79 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 500 -200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 600 -170 0 0 {name=l81 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -230 0 0 {name=l82 sig_type=std_logic lab=d2}
C {lab_pin.sym} 560 -200 0 0 {name=l83 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 -200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 30 0 0 {name=l85 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 500 -30 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 130 0 0 {name=l89 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 500 190 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l91 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 160 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=MU3 l=2u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.365p ad=1.14p ps=11.14u pd=9.04u}
C {lab_pin.sym} 740 -370 0 0 {name=l93 sig_type=std_logic lab=d3}
C {lab_pin.sym} 740 -430 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -400 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 -400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 -170 0 0 {name=l97 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 -230 0 0 {name=l98 sig_type=std_logic lab=d3}
C {lab_pin.sym} 700 -200 0 0 {name=l99 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 740 -200 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 -170 0 0 {name=l101 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 -230 0 0 {name=l102 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 -200 0 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_pin.sym} 840 -200 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 30 0 0 {name=l105 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 740 -30 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l107 sig_type=std_logic lab=b3}
C {lab_pin.sym} 740 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 130 0 0 {name=l109 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 740 190 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l111 sig_type=std_logic lab=b3}
C {lab_pin.sym} 740 160 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MU4 l=2u w=12u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.505p ad=2.28p ps=20.18u pd=18.08u}
C {lab_pin.sym} 980 -370 0 0 {name=l113 sig_type=std_logic lab=d4}
C {lab_pin.sym} 980 -430 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -400 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 -400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 -170 0 0 {name=l117 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 -230 0 0 {name=l118 sig_type=std_logic lab=d4}
C {lab_pin.sym} 940 -200 0 0 {name=l119 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 980 -200 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1080 -170 0 0 {name=l121 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 -230 0 0 {name=l122 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1040 -200 0 0 {name=l123 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1080 -200 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 30 0 0 {name=l125 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 980 -30 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l127 sig_type=std_logic lab=b4}
C {lab_pin.sym} 980 0 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 130 0 0 {name=l129 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 980 190 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 160 0 0 {name=l131 sig_type=std_logic lab=b4}
C {lab_pin.sym} 980 160 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MU5 l=2u w=24u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.785p ad=4.56p ps=38.26u pd=36.16u}
C {lab_pin.sym} 1220 -370 0 0 {name=l133 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1220 -430 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -400 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MSP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -170 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 -230 0 0 {name=l138 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1180 -200 0 0 {name=l139 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 1220 -200 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MSN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 -170 0 0 {name=l141 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -230 0 0 {name=l142 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1280 -200 0 0 {name=l143 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1320 -200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 30 0 0 {name=l145 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 1220 -30 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l147 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1220 0 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 130 0 0 {name=l149 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 1220 190 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 160 0 0 {name=l151 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1220 160 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=MUZ l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1460 -370 0 0 {name=l153 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1460 -430 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 -400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MSZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 -170 0 0 {name=l157 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 -230 0 0 {name=l158 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1420 -200 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -400 0 0 {name=MUH l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1700 -370 0 0 {name=l161 sig_type=std_logic lab=dh}
C {lab_pin.sym} 1700 -430 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -400 0 0 {name=l163 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 -400 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 -170 0 0 {name=l165 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1700 -230 0 0 {name=l166 sig_type=std_logic lab=dh}
C {lab_pin.sym} 1660 -200 0 0 {name=l167 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1700 -200 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -200 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1800 -170 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -230 0 0 {name=l170 sig_type=std_logic lab=dh}
C {lab_pin.sym} 1760 -200 0 0 {name=l171 sig_type=std_logic lab=half}
C {lab_pin.sym} 1800 -200 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MIPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 30 0 0 {name=l173 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1700 -30 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l175 sig_type=std_logic lab=half}
C {lab_pin.sym} 1700 0 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MINH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 130 0 0 {name=l177 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1700 190 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 160 0 0 {name=l179 sig_type=std_logic lab=half}
C {lab_pin.sym} 1700 160 0 0 {name=l180 sig_type=std_logic lab=vss}
