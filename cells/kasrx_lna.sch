v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common source, 80 fingers of 5 um} 120 380 0 0 0.25 0.25 {}
T {cascode gate tied to vdd} 520 90 0 0 0.25 0.25 {}
T {bias feed, 5.5 k} -240 120 0 0 0.25 0.25 {}
T {bypass keeps the reference noise off the gate} -420 470 0 0 0.25 0.25 {}
T {extra gate-source capacitance. It tunes the input to 2.44 GHz with lg and ls and sets gm Ls / Cgs near 50 ohm.} 120 520 0 0 0.25 0.25 {}
T {estimated wire loads} 700 380 0 0 0.25 0.25 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=gate}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=src}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -600 0 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M0 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 420 270 0 0 {name=l1 lab=drain0}
C {lab_pin.sym} 380 300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 420 330 0 0 {name=l3 lab=src}
C {lab_pin.sym} 420 300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 420 120 0 0 {name=l5 lab=out}
C {lab_pin.sym} 380 150 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 180 0 0 {name=l7 lab=drain0}
C {lab_pin.sym} 420 150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} -100 200 0 0 {name=R1 w=0.5e-6 l=400e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=l13 lab=gref}
C {lab_pin.sym} -100 230 0 0 {name=l14 lab=gate}
C {sg13g2_pr/cap_cmim.sym} -400 420 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 390 0 0 {name=l15 lab=gref}
C {lab_pin.sym} -400 450 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 450 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 200 480 0 0 {name=l18 lab=src}
C {sg13g2_pr/cap_cpara.sym} 700 450 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 420 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 700 480 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 450 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l21 lab=src}
C {lab_pin.sym} 800 480 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l23 lab=drain0}
C {lab_pin.sym} 900 480 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1000 480 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} -280 270 0 0 {name=l100 lab=dref}
C {lab_pin.sym} -320 300 0 0 {name=l101 lab=gref}
C {lab_pin.sym} -280 330 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} -280 120 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} -320 150 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -280 180 0 0 {name=l106 lab=dref}
C {lab_pin.sym} -280 150 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 150 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} -680 180 0 0 {name=l108 lab=gref}
C {lab_pin.sym} -720 150 0 0 {name=l109 lab=dref}
C {lab_pin.sym} -680 120 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} -680 150 0 0 {name=l111 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -680 270 0 0 {name=l112 lab=gref}
C {lab_pin.sym} -720 300 0 0 {name=l113 lab=gref}
C {lab_pin.sym} -680 330 0 0 {name=l114 lab=vss}
C {lab_pin.sym} -680 300 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1080 270 0 0 {name=l116 lab=kick}
C {lab_pin.sym} -1120 300 0 0 {name=l117 lab=gref}
C {lab_pin.sym} -1080 330 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -1080 300 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 150 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -1080 180 0 0 {name=l120 lab=kick}
C {lab_pin.sym} -1120 150 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -1080 120 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -1080 150 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 450 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1080 420 0 0 {name=l124 lab=ibias}
C {lab_pin.sym} -1120 450 0 0 {name=l125 lab=kick}
C {lab_pin.sym} -1080 480 0 0 {name=l126 lab=gref}
C {lab_pin.sym} -1080 450 0 0 {name=l127 lab=vss}
T {reference, four of the 5 um fingers of M0 (20:1)} -400 330 0 0 0.25 0.25 {}
T {replica of M1, two of its fingers with the gate at vdd, so the reference drain sits at the voltage of drain0} -400 60 0 0 0.25 0.25 {}
T {common gate from ibias to gref closes the loop. At 100 um it runs in weak inversion, which keeps ibias within the headroom of the bias mirror.} -900 60 0 0 0.25 0.25 {}
T {pull-down of gref, 3 % of ibias} -800 340 0 0 0.25 0.25 {}
T {M8 feeds gref at start-up until the reference conducts and M6 pulls kick below the 0.5 uA of M7} -1300 520 0 0 0.25 0.25 {}
