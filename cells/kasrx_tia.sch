v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diode, 10 uA from ibias;
every ibias mirror here is 2 um long like the tail} -800 560 0 0 0.2 0.2 {}
T {tail 600 uA, sets the
pair thermal noise. 2 um
long, because the input
common mode follows the
output through rf and the
tail conductance turns it
back into first-stage
common mode} 50 -450 0 0 0.2 0.2 {}
T {input pair, own well,
wide for flicker} -60 -292 0 0 0.2 0.2 {}
T {first stage loads, 1 um for flicker. their vgs also biases m6,
so w keeps the current density of m6} -420 80 0 0 0.2 0.2 {}
T {cascodes for first stage gain} -120 -100 0 0 0.2 0.2 {}
T {cascode bias} -640 600 0 0 0.2 0.2 {}
T {cross-coupled load halves: a diode for the common mode,
open for the difference} 40 80 0 0 0.2 0.2 {}
T {second stage} 380 40 0 0 0.2 0.2 {}
T {fixed sinks pull the outputs down
while the first stage is off} -700 75 0 0 0.2 0.2 {}
T {second stage loads, set by the cmfb} 320 -400 0 0 0.2 0.2 {}
T {cmfb pair, wide for gm, so the output common mode
is held against that path} -160 570 0 0 0.2 0.2 {}
T {cmfb tail 40 uA} -10 200 0 0 0.2 0.2 {}
T {cm reference 20 uA} 180 230 0 0 0.2 0.2 {}
T {15k sets 0.3 V} 260 460 0 0 0.2 0.2 {}
T {cm sense 10k} -340 180 0 0 0.2 0.2 {}
T {miller, scaled with the pair gm
and held to the channel mim budget} -420 -280 0 0 0.2 0.2 {}
T {zero nulling} -430 -240 0 0 0.2 0.2 {}
T {rf 3.2k, with the dac unit current it
centres the lsb between slow and fast} 240 -860 0 0 0.2 0.2 {}
T {cf 28 pF in four plates, rf cf 90 ns} 400 -710 0 0 0.2 0.2 {}
T {cf 28 pF in four plates, rf cf 90 ns} -640 -600 0 0 0.2 0.2 {}
T {rf bypass, 10 pF per input: it shorts the lo harmonics,
so the running mixer presents about 260 ohm
and the noise gain stays near 26} 240 -470 0 0 0.2 0.2 {}
T {r_bb replica, 260 ohm with the switch at typ,
rsil like rf so the parked noise gain is fixed} -180 -660 0 0 0.2 0.2 {}
T {replica switch, on while the lo is parked} 30 -610 0 0 0.2 0.2 {}
T {lo_on inverter} 440 560 0 0 0.2 0.2 {}
N -800 -800 -200 -800 {lab=inp}
N -200 -800 280 -800 {lab=inp}
N 280 -800 360 -800 {lab=inp}
N 360 -800 440 -800 {lab=inp}
N 440 -800 520 -800 {lab=inp}
N 520 -800 600 -800 {lab=inp}
N -200 -800 -200 -540 {lab=inp}
N -200 -540 -200 -440 {lab=inp}
N -200 -440 -200 -260 {lab=inp}
N -200 -440 -260 -440 {lab=inp}
N -260 -440 -320 -440 {lab=inp}
N 280 -740 360 -740 {lab=outn}
N 360 -740 440 -740 {lab=outn}
N 440 -740 520 -740 {lab=outn}
N 520 -740 600 -740 {lab=outn}
N 600 -740 720 -740 {lab=outn}
N 720 -740 720 -280 {lab=outn}
N 720 -280 720 160 {lab=outn}
N 720 -280 800 -280 {lab=outn}
N 440 -280 720 -280 {lab=outn}
N 720 160 330 160 {lab=outn}
N -800 -680 -600 -680 {lab=inn}
N -600 -680 -520 -680 {lab=inn}
N -520 -680 -440 -680 {lab=inn}
N -440 -680 -360 -680 {lab=inn}
N -360 -680 -280 -680 {lab=inn}
N -280 -680 200 -680 {lab=inn}
N 200 -680 200 -540 {lab=inn}
N 200 -540 200 -440 {lab=inn}
N 200 -440 200 -260 {lab=inn}
N 200 -440 260 -440 {lab=inn}
N 260 -440 320 -440 {lab=inn}
N -280 -620 -360 -620 {lab=outp}
N -360 -620 -440 -620 {lab=outp}
N -440 -620 -520 -620 {lab=outp}
N -520 -620 -600 -620 {lab=outp}
N -600 -620 -720 -620 {lab=outp}
N -720 -620 -720 -280 {lab=outp}
N -720 -280 -720 160 {lab=outp}
N -800 -280 -720 -280 {lab=outp}
N -720 -280 -440 -280 {lab=outp}
N -720 160 -330 160 {lab=outp}
N -320 -380 -260 -380 {lab=vss}
N 260 -380 320 -380 {lab=vss}
N -200 -540 -150 -540 {lab=inp}
N -90 -540 -30 -540 {lab=rp}
N 30 -540 90 -540 {lab=rn}
N 150 -540 200 -540 {lab=inn}
N 0 -580 0 -600 {lab=lo_off}
N 0 -540 0 -520 {lab=vss}
N -60 -380 -60 -410 {lab=vdd}
N -60 -410 -60 -420 {lab=vdd}
N -100 -380 -120 -380 {lab=ibias}
N -60 -350 -60 -320 {lab=tail}
N -160 -320 -60 -320 {lab=tail}
N -60 -320 160 -320 {lab=tail}
N -160 -320 -160 -290 {lab=tail}
N 160 -320 160 -290 {lab=tail}
N -160 -260 -160 -290 {lab=tail}
N 160 -260 160 -290 {lab=tail}
N -160 -230 -160 -210 {lab=x1p}
N -160 -210 -160 -200 {lab=x1p}
N -160 -200 -160 -150 {lab=x1p}
N -160 -210 10 -210 {lab=x1p}
N 10 -210 10 0 {lab=x1p}
N -160 -200 -270 -200 {lab=x1p}
N -270 -200 -290 -200 {lab=x1p}
N -350 -200 -380 -200 {lab=zp}
N -270 -200 -270 0 {lab=x1p}
N -270 0 -400 0 {lab=x1p}
N -120 -120 -100 -120 {lab=vcn}
N -160 -120 -220 -120 {lab=vss}
N -160 -90 -160 -60 {lab=s4p}
N -230 -60 -160 -60 {lab=s4p}
N -230 -60 -230 -30 {lab=s4p}
N -160 -60 -50 -60 {lab=s4p}
N -50 -60 -50 -30 {lab=s4p}
N -230 0 -230 30 {lab=vss}
N -230 30 -230 60 {lab=vss}
N -50 0 -50 30 {lab=vss}
N -50 30 -50 60 {lab=vss}
N 160 -230 160 -200 {lab=x1n}
N 160 -200 160 -150 {lab=x1n}
N 160 -200 -10 -200 {lab=x1n}
N -10 -200 -10 0 {lab=x1n}
N 160 -200 270 -200 {lab=x1n}
N 270 -200 280 -200 {lab=x1n}
N 340 -200 380 -200 {lab=zn}
N 270 -200 270 0 {lab=x1n}
N 270 0 400 0 {lab=x1n}
N 120 -120 100 -120 {lab=vcn}
N 160 -120 220 -120 {lab=vss}
N 160 -90 160 -60 {lab=s4n}
N 160 -60 230 -60 {lab=s4n}
N 230 -60 230 -30 {lab=s4n}
N 160 -60 50 -60 {lab=s4n}
N 50 -60 50 -30 {lab=s4n}
N 230 0 230 30 {lab=vss}
N 230 30 230 60 {lab=vss}
N 50 0 50 30 {lab=vss}
N 50 30 50 60 {lab=vss}
N -440 -310 -440 -280 {lab=outp}
N -440 -280 -440 -200 {lab=outp}
N -440 -200 -440 -100 {lab=outp}
N -440 -100 -440 -30 {lab=outp}
N -440 -100 -620 -100 {lab=outp}
N -620 -100 -620 -30 {lab=outp}
N -440 -340 -440 -370 {lab=vdd}
N -440 -370 -440 -400 {lab=vdd}
N -480 -340 -500 -340 {lab=pc}
N -440 0 -440 30 {lab=vss}
N -440 30 -440 60 {lab=vss}
N -620 0 -620 30 {lab=vss}
N -620 30 -620 60 {lab=vss}
N -660 0 -680 0 {lab=nb}
N 440 -310 440 -280 {lab=outn}
N 440 -280 440 -200 {lab=outn}
N 440 -200 440 -100 {lab=outn}
N 440 -100 440 -30 {lab=outn}
N 440 -100 620 -100 {lab=outn}
N 620 -100 620 -30 {lab=outn}
N 440 -340 440 -370 {lab=vdd}
N 440 -370 440 -400 {lab=vdd}
N 480 -340 500 -340 {lab=pc}
N 440 0 440 30 {lab=vss}
N 440 30 440 60 {lab=vss}
N 620 0 620 30 {lab=vss}
N 620 30 620 60 {lab=vss}
N 660 0 680 0 {lab=nb}
N -620 60 -440 60 {lab=vss}
N -440 60 -230 60 {lab=vss}
N -230 60 -50 60 {lab=vss}
N -50 60 50 60 {lab=vss}
N 50 60 230 60 {lab=vss}
N 230 60 440 60 {lab=vss}
N 440 60 620 60 {lab=vss}
N -270 160 -160 160 {lab=cms}
N -160 160 270 160 {lab=cms}
N -160 160 -160 380 {lab=cms}
N -160 380 -120 380 {lab=cms}
N 0 280 0 250 {lab=vdd}
N 0 250 0 230 {lab=vdd}
N -40 280 -60 280 {lab=ibias}
N 0 310 0 330 {lab=tc}
N -80 330 0 330 {lab=tc}
N 0 330 80 330 {lab=tc}
N -80 330 -80 350 {lab=tc}
N 80 330 80 350 {lab=tc}
N -80 380 -80 350 {lab=tc}
N 80 380 80 350 {lab=tc}
N -80 410 -80 430 {lab=d1}
N -80 430 -80 440 {lab=d1}
N -80 430 -120 430 {lab=d1}
N -120 430 -120 470 {lab=d1}
N -240 470 -120 470 {lab=d1}
N -80 470 -80 500 {lab=vss}
N -80 500 -80 530 {lab=vss}
N -280 470 -280 500 {lab=vss}
N -280 500 -280 530 {lab=vss}
N 80 410 80 430 {lab=d2}
N 80 430 80 440 {lab=d2}
N 80 430 120 430 {lab=d2}
N 120 430 120 470 {lab=d2}
N 80 470 80 500 {lab=vss}
N 80 500 80 530 {lab=vss}
N -280 300 -280 270 {lab=vdd}
N -280 270 -280 250 {lab=vdd}
N -280 330 -280 360 {lab=pc}
N -280 360 -280 440 {lab=pc}
N -280 360 -240 360 {lab=pc}
N -240 360 -240 300 {lab=pc}
N 240 300 240 270 {lab=vdd}
N 240 270 240 250 {lab=vdd}
N 280 300 300 300 {lab=ibias}
N 240 330 240 380 {lab=vref}
N 240 380 240 440 {lab=vref}
N 120 380 240 380 {lab=vref}
N 240 500 240 530 {lab=vss}
N -720 300 -720 270 {lab=vdd}
N -720 270 -720 250 {lab=vdd}
N -720 330 -720 360 {lab=ibias}
N -720 360 -680 360 {lab=ibias}
N -680 360 -680 300 {lab=ibias}
N -800 360 -720 360 {lab=ibias}
N -680 300 -620 300 {lab=ibias}
N -580 300 -580 270 {lab=vdd}
N -580 270 -580 250 {lab=vdd}
N -580 330 -580 360 {lab=vcn}
N -580 360 -580 440 {lab=vcn}
N -580 360 -620 360 {lab=vcn}
N -620 360 -620 470 {lab=vcn}
N -580 470 -580 500 {lab=vss}
N -580 500 -580 530 {lab=vss}
N -420 300 -420 270 {lab=vdd}
N -420 270 -420 250 {lab=vdd}
N -460 300 -480 300 {lab=ibias}
N -420 330 -420 360 {lab=nb}
N -420 360 -420 440 {lab=nb}
N -420 360 -460 360 {lab=nb}
N -460 360 -460 470 {lab=nb}
N -420 470 -420 500 {lab=vss}
N -420 500 -420 530 {lab=vss}
N -580 530 -420 530 {lab=vss}
N -420 530 -280 530 {lab=vss}
N -280 530 -80 530 {lab=vss}
N -80 530 80 530 {lab=vss}
N 80 530 240 530 {lab=vss}
N 240 530 500 530 {lab=vss}
N 500 300 500 270 {lab=vdd}
N 500 270 500 250 {lab=vdd}
N 500 470 500 500 {lab=vss}
N 500 500 500 530 {lab=vss}
N 500 330 500 400 {lab=lo_off}
N 500 400 500 440 {lab=lo_off}
N 500 400 540 400 {lab=lo_off}
N 460 300 460 400 {lab=lo_on}
N 460 400 460 470 {lab=lo_on}
N 400 400 460 400 {lab=lo_on}
C {iopin.sym} -840 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -840 -870 0 0 {name=p_vss lab=vss}
C {ipin.sym} -800 -800 0 0 {name=p_inp lab=inp}
C {ipin.sym} -800 -680 0 0 {name=p_inn lab=inn}
C {opin.sym} -800 -280 0 1 {name=p_outp lab=outp}
C {opin.sym} 800 -280 0 0 {name=p_outn lab=outn}
C {iopin.sym} -800 360 0 1 {name=p_ibias lab=ibias}
C {ipin.sym} 400 400 0 0 {name=p_lo_on lab=lo_on}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 1 {name=M0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} -720 250 3 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -380 0 0 {name=M3 l=2u w=960u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=184.8p ad=182.4p ps=1022.2u pd=1005.6u}
C {lab_pin.sym} -60 -420 3 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -380 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 60 -320 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -260 0 0 {name=M1 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.84u pd=498.24u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -260 0 1 {name=M2 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.84u pd=498.24u}
C {lab_wire.sym} -100 -210 0 0 {name=l9 sig_type=std_logic lab=x1p}
C {lab_wire.sym} 100 -200 0 0 {name=l13 sig_type=std_logic lab=x1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=M4 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 1 {name=M5 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {lab_wire.sym} -120 -60 0 0 {name=l17 sig_type=std_logic lab=s4p}
C {lab_wire.sym} 120 -60 0 0 {name=l21 sig_type=std_logic lab=s4n}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -120 0 1 {name=M22 l=0.18u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} -100 -120 2 0 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -220 -120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -120 0 0 {name=M23 l=0.18u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 100 -120 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 -120 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 470 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -600 360 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=M25 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} -580 250 3 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -30 0 0 1 {name=M26 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 0 0 0 {name=M27 l=1u w=16.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.63p ad=3.63p ps=22u pd=22u}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 1 {name=M6 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M7 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 0 0 0 {name=M8 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} -680 0 0 0 {name=l59 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=M9 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 680 0 2 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} -620 60 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 470 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_wire.sym} -440 360 0 0 {name=l65 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 300 0 0 {name=M11 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} -420 250 3 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 300 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -340 0 0 {name=M12 l=0.3u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} -440 -400 3 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -340 0 0 {name=l75 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 1 {name=M13 l=0.3u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 440 -400 3 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -340 2 0 {name=l79 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 300 0 1 {name=M14 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -280 250 3 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -260 360 0 0 {name=l81 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 470 0 1 {name=M15 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 470 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -100 430 0 0 {name=l89 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 470 0 1 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 100 430 0 0 {name=l93 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 380 0 0 {name=M18 l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 1 {name=M19 l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_wire.sym} 40 330 0 0 {name=l98 sig_type=std_logic lab=tc}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 280 0 0 {name=M20 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 0 230 3 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 280 0 0 {name=l107 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 1 {name=M21 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 240 250 3 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 300 2 0 {name=l111 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 180 380 0 0 {name=l109 sig_type=std_logic lab=vref}
C {sg13g2_pr/rsil.sym} 240 470 0 0 {name=R3 w=0.5u l=1.07m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 530 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -300 160 3 0 {name=R4 w=0.5u l=0.71m model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 160 0 0 {name=l116 sig_type=std_logic lab=cms}
C {sg13g2_pr/rsil.sym} 300 160 3 0 {name=R5 w=0.5u l=0.71m model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -320 -200 1 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_wire.sym} -360 -200 0 0 {name=l120 sig_type=std_logic lab=zp}
C {sg13g2_pr/rsil.sym} -410 -200 1 0 {name=R6 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 310 -200 3 0 {name=C2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_wire.sym} 380 -200 0 0 {name=l124 sig_type=std_logic lab=zn}
C {sg13g2_pr/rsil.sym} 410 -200 3 0 {name=R7 w=2u l=300u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 280 -770 0 0 {name=R8 w=1u l=459u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} -280 -650 0 0 {name=R9 w=1u l=459u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 -770 0 0 {name=C20 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -770 0 0 {name=C21 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -770 0 0 {name=C22 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -770 0 0 {name=C23 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 -650 0 0 {name=C30 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -440 -650 0 0 {name=C31 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -520 -650 0 0 {name=C32 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -650 0 0 {name=C33 model=cap_cmim w=69.7u l=69.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 -410 0 0 {name=C50 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -320 -410 0 0 {name=C51 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} -320 -380 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 -410 0 0 {name=C52 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -410 0 0 {name=C53 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -380 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -120 -540 3 0 {name=R10 w=2u l=32u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -60 -540 0 0 {name=l301 sig_type=std_logic lab=rp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 3 1 {name=M30 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 0 -600 1 0 {name=l304 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 0 -520 3 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 -540 0 0 {name=l302 sig_type=std_logic lab=rn}
C {sg13g2_pr/rsil.sym} 120 -540 3 0 {name=R11 w=2u l=32u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 250 3 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 470 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 400 2 0 {name=l312 sig_type=std_logic lab=lo_off}
