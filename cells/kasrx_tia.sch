v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -200 80 0 0 {name=p_inp lab=inp}
C {ipin.sym} -200 120 0 0 {name=p_inn lab=inn}
C {opin.sym} -200 160 0 0 {name=p_outp lab=outp}
C {opin.sym} -200 200 0 0 {name=p_outn lab=outn}
C {iopin.sym} -200 240 0 0 {name=p_ibias lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA from ibias} 70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M3 l=0.5u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=45.6p ps=290.2u pd=285.6u}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 600 uA, sets the pair thermal noise} 330 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M1 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.84u pd=498.24u}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 540 -30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, own well, wide for flicker} 590 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.84u pd=498.24u}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=33u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.72p ad=6.72p ps=40.48u pd=40.48u}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {first stage loads, 1 um for flicker. their vgs also biases m6, so w keeps the current density of m6} 1110 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=1u w=33u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.72p ad=6.72p ps=40.48u pd=40.48u}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M22 l=0.18u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascodes for first stage gain} 1630 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M23 l=0.18u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {cascode bias} 70 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M25 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 280 230 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 280 170 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rsil.sym} 520 200 0 0 {name=R1 w=0.5u l=14.2m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l41 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 520 230 0 0 {name=l42 sig_type=std_logic lab=m1}
T {first stage common mode, 100k each} 590 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 200 0 0 {name=R2 w=0.5u l=14.2m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l43 sig_type=std_logic lab=m1}
C {lab_pin.sym} 780 230 0 0 {name=l44 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l45 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1040 230 0 0 {name=l46 sig_type=std_logic lab=m1}
T {bypass, keeps the first stage common-mode loop fast} 1110 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1300 230 0 0 {name=l48 sig_type=std_logic lab=x1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M6 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 1580 170 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l51 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1580 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {second stage} 1630 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=M7 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 1840 170 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 230 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l55 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1840 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {fixed sinks pull the outputs down while the first stage is off} 70 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M9 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 280 370 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 400 0 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 540 370 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 430 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M11 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 800 430 0 0 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 370 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M12 l=0.3u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 1060 430 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 370 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l75 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1060 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {second stage loads, set by the cmfb} 1110 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M13 l=0.3u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 1320 430 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 370 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l79 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=M14 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1580 430 0 0 {name=l81 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 370 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l83 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=M15 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 1840 370 0 0 {name=l85 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1840 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 400 0 0 {name=l87 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1840 400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 570 0 0 {name=l89 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 630 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l91 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 570 0 0 {name=l93 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 630 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l95 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M18 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 540 630 0 0 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 570 0 0 {name=l98 sig_type=std_logic lab=tc}
C {lab_pin.sym} 500 600 0 0 {name=l99 sig_type=std_logic lab=cms}
C {lab_pin.sym} 540 600 0 0 {name=l100 sig_type=std_logic lab=tc}
T {cmfb pair} 590 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M19 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 800 630 0 0 {name=l101 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 570 0 0 {name=l102 sig_type=std_logic lab=tc}
C {lab_pin.sym} 760 600 0 0 {name=l103 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 600 0 0 {name=l104 sig_type=std_logic lab=tc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M20 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1060 630 0 0 {name=l105 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1060 570 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l107 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {cmfb tail 40 uA} 1110 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M21 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1320 630 0 0 {name=l109 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1320 570 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {cm reference 20 uA} 1370 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 600 0 0 {name=R3 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1560 630 0 0 {name=l114 sig_type=std_logic lab=vss}
T {15k sets 0.3 V} 1630 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1820 600 0 0 {name=R4 w=0.5u l=0.71m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 630 0 0 {name=l116 sig_type=std_logic lab=cms}
T {cm sense 10k} 1890 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=R5 w=0.5u l=0.71m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l117 sig_type=std_logic lab=cms}
C {lab_pin.sym} 0 830 0 0 {name=l118 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C1 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l119 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 260 830 0 0 {name=l120 sig_type=std_logic lab=zp}
T {miller, scaled with the pair gm} 330 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 800 0 0 {name=R6 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l121 sig_type=std_logic lab=zp}
C {lab_pin.sym} 520 830 0 0 {name=l122 sig_type=std_logic lab=outp}
T {zero nulling} 590 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C2 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l123 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 780 830 0 0 {name=l124 sig_type=std_logic lab=zn}
C {sg13g2_pr/rsil.sym} 1040 800 0 0 {name=R7 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l125 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1040 830 0 0 {name=l126 sig_type=std_logic lab=outn}
C {sg13g2_pr/rsil.sym} 1300 800 0 0 {name=R8 w=1u l=294u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l127 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 830 0 0 {name=l128 sig_type=std_logic lab=outn}
T {rf 2.05k, centres the dac lsb between slow and fast} 1370 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 800 0 0 {name=R9 w=1u l=294u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l129 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 830 0 0 {name=l130 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1820 800 0 0 {name=C20 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l131 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 830 0 0 {name=l132 sig_type=std_logic lab=outn}
T {cf 45 pF in six plates} 1890 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C21 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1030 0 0 {name=l134 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=C22 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l135 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 1030 0 0 {name=l136 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=C23 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 1030 0 0 {name=l138 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=C24 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 0 {name=l139 sig_type=std_logic lab=inp}
C {lab_pin.sym} 780 1030 0 0 {name=l140 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=C25 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l141 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1030 0 0 {name=l142 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=C30 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 1030 0 0 {name=l144 sig_type=std_logic lab=outp}
T {cf 45 pF in six plates} 1370 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=C31 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l145 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 1030 0 0 {name=l146 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1820 1000 0 0 {name=C32 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l147 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 1030 0 0 {name=l148 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C33 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l149 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 1230 0 0 {name=l150 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=C34 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l151 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 1230 0 0 {name=l152 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=C35 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l153 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 1230 0 0 {name=l154 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=C40 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l155 sig_type=std_logic lab=inp}
C {lab_pin.sym} 780 1230 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=C41 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l157 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 1230 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=C42 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l159 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 1230 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=C43 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 1230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 1200 0 0 {name=C44 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l163 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1820 1230 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C45 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l165 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 0 1430 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=C46 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l167 sig_type=std_logic lab=cms}
C {lab_pin.sym} 260 1430 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=C47 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l169 sig_type=std_logic lab=pc}
C {lab_pin.sym} 520 1430 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1400 0 0 {name=C48 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1370 0 0 {name=l171 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 1430 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=C50 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l173 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1430 0 0 {name=l174 sig_type=std_logic lab=vss}
T {rf bypass, 10 pF per input: it shorts the lo harmonics, so the running mixer presents about 260 ohm and the noise gain stays near 17} 1110 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=C51 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l175 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 1430 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1400 0 0 {name=C52 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l177 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 1430 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 1400 0 0 {name=C53 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l179 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 1430 0 0 {name=l180 sig_type=std_logic lab=vss}
