v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -620 -440 -540 -440 {lab=clk}
N -540 -480 -540 -440 {lab=clk}
N -540 -440 -540 -400 {lab=clk}
N -500 -450 -500 -440 {lab=clkb}
N -500 -440 -500 -430 {lab=clkb}
N -500 -440 -60 -440 {lab=clkb}
N -60 -440 -60 -480 {lab=clkb}
N -60 -480 -40 -480 {lab=clkb}
N -500 -480 -480 -480 {lab=vdd}
N -480 -480 -480 -510 {lab=vdd}
N -480 -510 -500 -510 {lab=vdd}
N -500 -510 -500 -530 {lab=vdd}
N -500 -400 -480 -400 {lab=vss}
N -480 -400 -480 -370 {lab=vss}
N -480 -370 -500 -370 {lab=vss}
N -500 -370 -500 -350 {lab=vss}
N 0 -480 20 -480 {lab=vdd}
N 20 -480 20 -510 {lab=vdd}
N 20 -510 0 -510 {lab=vdd}
N 0 -510 0 -530 {lab=vdd}
N 0 -450 0 -420 {lab=tail}
N -100 -420 0 -420 {lab=tail}
N 0 -420 100 -420 {lab=tail}
N -320 -390 -140 -390 {lab=inp}
N 140 -390 320 -390 {lab=inn}
N -100 -390 0 -390 {lab=vdd}
N 0 -390 100 -390 {lab=vdd}
N 0 -390 0 -350 {lab=vdd}
N -100 -360 -100 -330 {lab=xn}
N -100 -330 -100 -300 {lab=xn}
N -300 -330 -100 -330 {lab=xn}
N 100 -360 100 -330 {lab=xp}
N 100 -330 100 -300 {lab=xp}
N 100 -330 300 -330 {lab=xp}
N -100 -270 -170 -270 {lab=vdd}
N 100 -270 170 -270 {lab=vdd}
N -100 -240 -100 -220 {lab=on}
N -100 -220 -100 -200 {lab=on}
N -100 -200 -100 -160 {lab=on}
N -100 -220 60 -220 {lab=on}
N -300 -200 -150 -200 {lab=on}
N -150 -200 -100 -200 {lab=on}
N -150 -200 -150 -40 {lab=on}
N -150 -40 420 -40 {lab=on}
N 420 -40 420 -120 {lab=on}
N 420 -120 460 -120 {lab=on}
N 100 -240 100 -200 {lab=op}
N 100 -200 100 -180 {lab=op}
N 100 -180 100 -160 {lab=op}
N -60 -180 100 -180 {lab=op}
N 100 -200 150 -200 {lab=op}
N 150 -200 300 -200 {lab=op}
N 150 -200 150 -60 {lab=op}
N 150 -60 400 -60 {lab=op}
N 400 -60 400 -420 {lab=op}
N 400 -420 460 -420 {lab=op}
N -60 -270 -60 -180 {lab=op}
N -60 -180 -60 -130 {lab=op}
N 60 -270 60 -220 {lab=on}
N 60 -220 60 -130 {lab=on}
N -100 -130 -120 -130 {lab=vss}
N -120 -130 -120 -100 {lab=vss}
N -120 -100 -100 -100 {lab=vss}
N 100 -130 120 -130 {lab=vss}
N 120 -130 120 -100 {lab=vss}
N 120 -100 100 -100 {lab=vss}
N -100 -100 0 -100 {lab=vss}
N 0 -100 100 -100 {lab=vss}
N 0 -100 0 -80 {lab=vss}
N -300 -300 -280 -300 {lab=vss}
N -280 -300 -280 -270 {lab=vss}
N -280 -270 -300 -270 {lab=vss}
N -300 -270 -300 -250 {lab=vss}
N -300 -170 -280 -170 {lab=vss}
N -280 -170 -280 -140 {lab=vss}
N -280 -140 -300 -140 {lab=vss}
N -300 -140 -300 -120 {lab=vss}
N -340 -300 -340 -240 {lab=clkb}
N -340 -240 -340 -170 {lab=clkb}
N -380 -240 -340 -240 {lab=clkb}
N 300 -300 280 -300 {lab=vss}
N 280 -300 280 -270 {lab=vss}
N 280 -270 300 -270 {lab=vss}
N 300 -270 300 -250 {lab=vss}
N 300 -170 280 -170 {lab=vss}
N 280 -170 280 -140 {lab=vss}
N 280 -140 300 -140 {lab=vss}
N 300 -140 300 -120 {lab=vss}
N 340 -300 340 -240 {lab=clkb}
N 340 -240 340 -170 {lab=clkb}
N 340 -240 380 -240 {lab=clkb}
N 460 -460 460 -420 {lab=op}
N 460 -420 460 -370 {lab=op}
N 500 -430 500 -420 {lab=sn}
N 500 -420 500 -400 {lab=sn}
N 500 -420 660 -420 {lab=sn}
N 500 -460 520 -460 {lab=vdd}
N 520 -460 520 -490 {lab=vdd}
N 520 -490 500 -490 {lab=vdd}
N 500 -490 500 -510 {lab=vdd}
N 500 -370 520 -370 {lab=vss}
N 520 -370 520 -340 {lab=vss}
N 520 -340 500 -340 {lab=vss}
N 500 -340 500 -320 {lab=vss}
N 660 -460 660 -420 {lab=sn}
N 660 -420 660 -370 {lab=sn}
N 700 -460 720 -460 {lab=vdd}
N 720 -460 720 -490 {lab=vdd}
N 720 -490 700 -490 {lab=vdd}
N 840 -460 820 -460 {lab=vdd}
N 820 -460 820 -490 {lab=vdd}
N 820 -490 840 -490 {lab=vdd}
N 700 -490 700 -510 {lab=vdd}
N 700 -510 840 -510 {lab=vdd}
N 840 -510 840 -490 {lab=vdd}
N 700 -430 700 -410 {lab=out}
N 700 -410 700 -400 {lab=out}
N 700 -410 840 -410 {lab=out}
N 840 -430 840 -410 {lab=out}
N 840 -410 960 -410 {lab=out}
N 700 -370 770 -370 {lab=vss}
N 700 -340 700 -320 {lab=na}
N 620 -290 660 -290 {lab=outb}
N 700 -290 720 -290 {lab=vss}
N 720 -290 720 -260 {lab=vss}
N 720 -260 700 -260 {lab=vss}
N 700 -260 700 -240 {lab=vss}
N 460 -160 460 -120 {lab=on}
N 460 -120 460 -70 {lab=on}
N 500 -130 500 -120 {lab=rn}
N 500 -120 500 -100 {lab=rn}
N 500 -120 660 -120 {lab=rn}
N 500 -160 520 -160 {lab=vdd}
N 520 -160 520 -190 {lab=vdd}
N 520 -190 500 -190 {lab=vdd}
N 500 -190 500 -210 {lab=vdd}
N 500 -70 520 -70 {lab=vss}
N 520 -70 520 -40 {lab=vss}
N 520 -40 500 -40 {lab=vss}
N 500 -40 500 -20 {lab=vss}
N 660 -160 660 -120 {lab=rn}
N 660 -120 660 -70 {lab=rn}
N 700 -160 720 -160 {lab=vdd}
N 720 -160 720 -190 {lab=vdd}
N 720 -190 700 -190 {lab=vdd}
N 840 -160 820 -160 {lab=vdd}
N 820 -160 820 -190 {lab=vdd}
N 820 -190 840 -190 {lab=vdd}
N 700 -190 700 -210 {lab=vdd}
N 700 -210 840 -210 {lab=vdd}
N 840 -210 840 -190 {lab=vdd}
N 700 -130 700 -110 {lab=outb}
N 700 -110 700 -100 {lab=outb}
N 700 -110 840 -110 {lab=outb}
N 840 -130 840 -110 {lab=outb}
N 700 -70 770 -70 {lab=vss}
N 700 -40 700 -20 {lab=nb}
N 620 10 660 10 {lab=out}
N 700 10 720 10 {lab=vss}
N 720 10 720 40 {lab=vss}
N 720 40 700 40 {lab=vss}
N 700 40 700 60 {lab=vss}
C {iopin.sym} -640 -660 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 -630 0 1 {name=p2 lab=vss}
C {ipin.sym} -320 -390 0 0 {name=p3 lab=inp}
C {ipin.sym} 320 -390 0 1 {name=p4 lab=inn}
C {ipin.sym} -620 -440 0 0 {name=p5 lab=clk}
C {opin.sym} 960 -410 0 0 {name=p6 lab=out}
T {strong clkb so the reset devices let go together} -660 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -480 0 0 {name=MCKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -500 -530 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -400 0 0 {name=MCKN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} -500 -350 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -440 0 0 {name=l7 sig_type=std_logic lab=clkb}
T {tail 1u/1u on purpose: the low current keeps the input pair near weak inversion, so latch mismatch is divided by a larger gain} 40 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 0 -530 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -40 -420 0 0 {name=l15 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -390 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -390 0 1 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 0 -350 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -200 -330 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_wire.sym} 240 -330 0 0 {name=l23 sig_type=std_logic lab=xp}
T {input pair 32u/1u, about 0.6 mv
offset sigma at typical} 160 -382 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -270 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 170 -270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -270 0 1 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} -170 -270 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -130 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -130 0 1 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 0 -80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 -40 0 0 {name=l39 sig_type=std_logic lab=on}
C {lab_wire.sym} 300 -60 0 0 {name=l35 sig_type=std_logic lab=op}
T {long latch devices for matching, speed is not needed at 20 MHz} -140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 1 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -300 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 -250 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -170 0 1 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 -120 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -170 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 -120 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -240 0 0 {name=l49 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 -240 0 1 {name=l45 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -460 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 -510 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -370 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 -320 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -420 0 0 {name=l59 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -160 0 0 {name=MJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 -210 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -70 0 0 {name=MJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 -20 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -120 0 0 {name=l67 sig_type=std_logic lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -460 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 700 -510 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -460 0 1 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 -460 0 1 {name=l81 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -370 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 770 -370 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 -330 0 0 {name=l84 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -290 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 700 -240 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -290 0 0 {name=l89 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -160 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 700 -210 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 1 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 -160 0 1 {name=l97 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -70 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 770 -70 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 -30 0 0 {name=l100 sig_type=std_logic lab=nb}
C {lab_wire.sym} 800 -110 0 0 {name=l99 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 10 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 700 60 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 10 0 0 {name=l105 sig_type=std_logic lab=out}
