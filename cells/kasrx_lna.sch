v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 620 150 620 100 {lab=out}
N 620 100 720 100 {lab=out}
N 720 100 800 100 {lab=out}
N 620 180 720 180 {lab=vss}
N 720 180 720 160 {lab=vss}
N 480 180 580 180 {lab=casc}
N 620 210 620 240 {lab=drain0}
N 620 240 620 270 {lab=drain0}
N 620 240 720 240 {lab=drain0}
N 620 300 720 300 {lab=vss}
N 620 330 620 400 {lab=src}
N 620 400 720 400 {lab=src}
N 720 400 800 400 {lab=src}
N 520 380 520 400 {lab=src}
N 520 400 620 400 {lab=src}
N 340 300 400 300 {lab=gate}
N 400 300 460 300 {lab=gate}
N 460 300 520 300 {lab=gate}
N 520 300 580 300 {lab=gate}
N 520 300 520 320 {lab=gate}
N 460 280 460 300 {lab=gate}
N 40 220 60 220 {lab=gref}
N 60 220 120 220 {lab=gref}
N 120 220 460 220 {lab=gref}
N 60 220 60 320 {lab=gref}
N -540 320 -360 320 {lab=gref}
N -360 320 -180 320 {lab=gref}
N -180 320 -100 320 {lab=gref}
N -100 320 60 320 {lab=gref}
N -540 320 -540 260 {lab=gref}
N -540 260 -520 260 {lab=gref}
N -180 190 -180 320 {lab=gref}
N -360 230 -360 320 {lab=gref}
N -100 320 -100 340 {lab=gref}
N -100 340 -100 350 {lab=gref}
N -140 380 -140 340 {lab=gref}
N -140 340 -100 340 {lab=gref}
N 0 220 -20 220 {lab=vss}
N -20 220 -20 250 {lab=vss}
N -20 250 0 250 {lab=vss}
N 0 250 0 270 {lab=vss}
N 0 130 0 160 {lab=dref}
N 0 160 0 190 {lab=dref}
N -140 160 0 160 {lab=dref}
N 40 100 80 100 {lab=vdd}
N 0 100 -70 100 {lab=vss}
N -420 40 -360 40 {lab=ibias}
N -360 40 -180 40 {lab=ibias}
N -180 40 0 40 {lab=ibias}
N 0 40 0 70 {lab=ibias}
N -180 40 -180 130 {lab=ibias}
N -180 160 -200 160 {lab=ibias}
N -200 160 -200 130 {lab=ibias}
N -200 130 -180 130 {lab=ibias}
N -360 40 -360 170 {lab=ibias}
N -360 200 -280 200 {lab=vss}
N -480 200 -400 200 {lab=kick}
N -480 150 -480 200 {lab=kick}
N -480 200 -480 230 {lab=kick}
N -520 120 -560 120 {lab=vss}
N -480 120 -460 120 {lab=vdd}
N -460 120 -460 90 {lab=vdd}
N -460 90 -480 90 {lab=vdd}
N -480 90 -480 70 {lab=vdd}
N -480 260 -460 260 {lab=vss}
N -460 260 -460 290 {lab=vss}
N -460 290 -480 290 {lab=vss}
N -100 380 -80 380 {lab=vss}
N -80 380 -80 410 {lab=vss}
N -80 410 -100 410 {lab=vss}
N -100 410 -100 430 {lab=vss}
T {common source, 80 fingers of 5 um} 640 350 0 0 0.25 0.25 {}
T {cascode gate tied to vdd} 420 140 0 0 0.25 0.25 {}
T {bias feed, 5.5 k} 340 240 0 0 0.25 0.25 {}
T {bypass keeps the reference noise off the gate} 100 170 0 0 0.25 0.25 {}
T {extra gate-source capacitance. It tunes the input to 2.44 GHz with lg and ls and sets gm Ls / Cgs near 50 ohm.} 340 480 0 0 0.25 0.25 {}
T {estimated wire loads} 660 40 0 0 0.25 0.25 {}
C {iopin.sym} -520 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -520 -90 0 1 {name=p2 lab=vss}
C {ipin.sym} 340 300 0 0 {name=p3 lab=gate}
C {iopin.sym} 800 400 0 0 {name=p4 lab=src}
C {iopin.sym} 800 100 0 0 {name=p5 lab=out}
C {ipin.sym} -420 40 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M0 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 720 300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=M1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 720 180 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 680 240 0 0 {name=l1 lab=drain0}
C {sg13g2_pr/rsil.sym} 460 250 0 0 {name=R1 w=0.5e-6 l=400e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 280 220 0 0 {name=l13 lab=gref}
C {sg13g2_pr/cap_cmim.sym} 120 250 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 280 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 350 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 330 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 360 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 430 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 720 460 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 270 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 130 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 220 0 1 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 0 270 0 0 {name=l102 lab=vss}
C {lab_wire.sym} -40 160 0 0 {name=l100 lab=dref}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 100 0 1 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 80 100 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -70 100 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 160 0 1 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.5p ad=19p ps=118.2u pd=107.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 380 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -100 430 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -480 290 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 120 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -560 120 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -480 70 0 0 {name=l122 lab=vdd}
C {lab_wire.sym} -440 200 0 0 {name=l116 lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 200 0 1 {name=l127 lab=vss}
T {reference, four of the 5 um fingers of M0 (20:1)} 70 330 0 0 0.25 0.25 {}
T {replica of M1, two of its fingers with the gate at vdd, so the reference drain sits at the voltage of drain0} -60 0 0 0 0.25 0.25 {}
T {common gate from ibias to gref closes the loop. At 100 um it runs in weak inversion, which keeps ibias within the headroom of the bias mirror.} -580 -40 0 0 0.25 0.25 {}
T {pull-down of gref, 3 % of ibias} -70 440 0 0 0.25 0.25 {}
T {M8 feeds gref at start-up until the reference conducts and M6 pulls kick below the 0.5 uA of M7} -580 470 0 0 0.25 0.25 {}
N 140 70 180 70 {lab=lna_on}
N 180 40 180 100 {lab=lna_on}
N 220 70 340 70 {lab=lna_off}
N 340 40 340 100 {lab=lna_off}
N 380 70 480 70 {lab=casc}
N 480 70 480 130 {lab=casc}
N 480 130 480 180 {lab=casc}
C {ipin.sym} 140 70 0 0 {name=p7 lab=lna_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 10 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l133 lab=vss}
C {lab_wire.sym} 300 70 0 0 {name=l134 lab=lna_off}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 40 0 0 {name=M11 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=64.24u pd=43.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 380 10 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 380 40 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 380 100 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 380 130 0 1 {name=l138 lab=vss}
C {lab_wire.sym} 440 70 0 0 {name=l139 lab=casc}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 130 0 0 {name=M13 l=0.5u w=1280u ng=256 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=248p ad=243.2p ps=1411u pd=1377u}
C {lab_pin.sym} 520 100 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 520 130 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l142 lab=vss}
T {lna_on low turns the cascode off, so the LNA is muted while lna_out keeps its coil and drain capacitance} 120 -60 0 0 0.25 0.25 {}
T {MOS capacitor of about 8 pF, the cascode gate's AC ground at 2.44 GHz, as no MIM is left for it. Smaller values cost gain: 2 pF lost 0.15 dB} 480 200 0 0 0.25 0.25 {}
