v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -140 0 0 {name=p6 lab=out}
T {strong clkb so the reset devices let go together} -200 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MCKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -180 -370 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -180 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} -180 -400 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=MCKN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} -180 -270 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -180 -210 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -240 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} -180 -240 0 0 {name=l14 sig_type=std_logic lab=vss}
T {tail 1u/1u on purpose: the low current keeps the input pair near weak inversion, so latch mismatch is divided by a larger gain} 200 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -370 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -430 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 -400 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 20 -210 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 -270 0 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -240 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -240 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 420 -210 0 0 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 -270 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -240 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -240 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {input pair 32u/1u, about 0.6 mv offset sigma at typical} 0 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 420 -50 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 -110 0 0 {name=l28 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -80 0 0 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 -80 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 -50 0 0 {name=l31 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -110 0 0 {name=l32 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 -80 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 -80 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 420 50 0 0 {name=l35 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 110 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 80 0 0 {name=l37 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 80 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 50 0 0 {name=l39 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 110 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 80 0 0 {name=l41 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 80 0 0 {name=l42 sig_type=std_logic lab=vss}
T {long latch devices for matching, speed is not needed at 20 MHz} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -270 0 0 {name=l43 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 -210 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -240 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -240 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 -110 0 0 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} -180 -50 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -80 0 0 {name=l49 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -180 -80 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -110 0 0 {name=l51 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 -50 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -80 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -80 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 50 0 0 {name=l55 sig_type=std_logic lab=on}
C {lab_pin.sym} -180 110 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 80 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -180 80 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -370 0 0 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 -430 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l61 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 -400 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -270 0 0 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 -210 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -240 0 0 {name=l65 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 -240 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -370 0 0 {name=l67 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 -430 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l69 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 -400 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=MJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -270 0 0 {name=l71 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 -210 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -240 0 0 {name=l73 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 -240 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -370 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 -430 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l77 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 -400 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -370 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 -430 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l81 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1420 -400 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -270 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 -210 0 0 {name=l84 sig_type=std_logic lab=na}
C {lab_pin.sym} 1180 -240 0 0 {name=l85 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 -240 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -110 0 0 {name=l87 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 -50 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 -80 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -370 0 0 {name=l91 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -430 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l93 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1620 -400 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -370 0 0 {name=l95 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 -430 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -400 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -270 0 0 {name=l99 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -210 0 0 {name=l100 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 -240 0 0 {name=l101 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1620 -240 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -110 0 0 {name=l103 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 -50 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -80 0 0 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -80 0 0 {name=l106 sig_type=std_logic lab=vss}
