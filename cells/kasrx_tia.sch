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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA from ibias; every ibias mirror here is 2 um long like the tail} 70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M3 l=2u w=960u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=184.8p ad=182.4p ps=1022.2u pd=1005.6u}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 600 uA, sets the pair thermal noise. 2 um long, because the input common mode follows the output through rf and the tail conductance turns it back into first-stage common mode} 330 45 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {first stage loads, 1 um for flicker. their vgs also biases m6, so w keeps the current density of m6} 1110 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=x1n}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M25 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 280 230 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 280 170 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M26 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {lab_pin.sym} 540 170 0 0 {name=l41 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 540 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l43 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 540 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {cross-coupled load halves: a diode for the common mode, open for the difference} 590 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M27 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 800 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 0 {name=l47 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 800 200 0 0 {name=l48 sig_type=std_logic lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M11 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M18 l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 540 630 0 0 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 570 0 0 {name=l98 sig_type=std_logic lab=tc}
C {lab_pin.sym} 500 600 0 0 {name=l99 sig_type=std_logic lab=cms}
C {lab_pin.sym} 540 600 0 0 {name=l100 sig_type=std_logic lab=tc}
T {cmfb pair, wide for gm, so the output common mode is held against that path} 590 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M19 l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 800 630 0 0 {name=l101 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 570 0 0 {name=l102 sig_type=std_logic lab=tc}
C {lab_pin.sym} 760 600 0 0 {name=l103 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 600 0 0 {name=l104 sig_type=std_logic lab=tc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M20 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 1060 630 0 0 {name=l105 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1060 570 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l107 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {cmfb tail 40 uA} 1110 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M21 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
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
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l119 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 260 830 0 0 {name=l120 sig_type=std_logic lab=zp}
T {miller, scaled with the pair gm and held to the channel mim budget} 330 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 800 0 0 {name=R6 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l121 sig_type=std_logic lab=zp}
C {lab_pin.sym} 520 830 0 0 {name=l122 sig_type=std_logic lab=outp}
T {zero nulling} 590 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l123 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 780 830 0 0 {name=l124 sig_type=std_logic lab=zn}
C {sg13g2_pr/rsil.sym} 1040 800 0 0 {name=R7 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l125 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1040 830 0 0 {name=l126 sig_type=std_logic lab=outn}
C {sg13g2_pr/rsil.sym} 1300 800 0 0 {name=R8 w=1u l=459u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l127 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 830 0 0 {name=l128 sig_type=std_logic lab=outn}
T {rf 3.2k, with the dac unit current it centres the lsb between slow and fast} 1370 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 800 0 0 {name=R9 w=1u l=459u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l129 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 830 0 0 {name=l130 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1820 800 0 0 {name=C20 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l131 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 830 0 0 {name=l132 sig_type=std_logic lab=outn}
T {cf 28 pF in four plates, rf cf 90 ns} 1890 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C21 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1030 0 0 {name=l134 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=C22 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l135 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 1030 0 0 {name=l136 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=C23 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 1030 0 0 {name=l138 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=C30 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 1030 0 0 {name=l144 sig_type=std_logic lab=outp}
T {cf 28 pF in four plates, rf cf 90 ns} 1370 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=C31 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l145 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 1030 0 0 {name=l146 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1820 1000 0 0 {name=C32 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l147 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 1030 0 0 {name=l148 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C33 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l149 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 1230 0 0 {name=l150 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=C50 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l173 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1430 0 0 {name=l174 sig_type=std_logic lab=vss}
T {rf bypass, 10 pF per input: it shorts the lo harmonics, so the running mixer presents about 260 ohm and the noise gain stays near 26} 1110 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=C51 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l175 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 1430 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1400 0 0 {name=C52 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l177 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 1430 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 1400 0 0 {name=C53 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l179 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 1430 0 0 {name=l180 sig_type=std_logic lab=vss}
C {ipin.sym} -200 280 0 0 {name=p_lo_on lab=lo_on}
C {sg13g2_pr/rsil.sym} 0 1600 0 0 {name=R10 w=2u l=32u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l300 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1630 0 0 {name=l301 sig_type=std_logic lab=rp}
T {r_bb replica, 260 ohm with the switch at typ, rsil like rf so the parked noise gain is fixed} 70 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M30 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 280 1570 0 0 {name=l302 sig_type=std_logic lab=rp}
C {lab_pin.sym} 280 1630 0 0 {name=l303 sig_type=std_logic lab=rn}
C {lab_pin.sym} 240 1600 0 0 {name=l304 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 280 1600 0 0 {name=l305 sig_type=std_logic lab=vss}
T {replica switch, on while the lo is parked} 330 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 1600 0 0 {name=R11 w=2u l=32u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l306 sig_type=std_logic lab=rn}
C {lab_pin.sym} 520 1630 0 0 {name=l307 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 1570 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1630 0 0 {name=l309 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 760 1600 0 0 {name=l310 sig_type=std_logic lab=lo_on}
C {lab_pin.sym} 800 1600 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {lo_on inverter} 850 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1060 1570 0 0 {name=l312 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 1060 1630 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l314 sig_type=std_logic lab=lo_on}
C {lab_pin.sym} 1060 1600 0 0 {name=l315 sig_type=std_logic lab=vss}
