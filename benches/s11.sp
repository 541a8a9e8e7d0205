* s11: LNA input match over 2.40 to 2.48 GHz with the coil models

.include ../cells/kasrx_rx.spice
.options num_threads=1

Vdd vdd 0 {vdd}

* antenna port: 50 ohm EMF with its DC block
Vport port 0 dc 0 ac 1
Rport port p1 50
Cblock p1 rfin 100p

* LNA and coils
* the front end's vdd pin carries the LNA current, and under 1 uA of start-up pull-up
Vld vdd ld_top dc 0
Xfront ld_top 0 rfin lna_out bias_lna lna_on kasrx_front
Xlna_on lna_on vdd 0 sg13g2_tiehi

* bias, and the mixer into the TIA with the LO frozen
Iref vdd iref dc 10u
Xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias
Vdac vdd bias_dac dc 0
Xmixer lna_out lop lon inp inn 0 kasrx_mixer
Vlop lop_src 0 dc {vdd}
Rlop lop_src lop 50
Vlon lon_src 0 dc 0
Rlon lon_src lon 50
Xtia vdd 0 inp inn bbp bbn bias_tia lo_on kasrx_tia
Xlo_on lo_on vdd 0 sg13g2_tiehi
Cbbp bbp 0 2p
Cbbn bbn 0 2p

.control
op
let lna_ma = 1000 * i(vld)
print lna_ma

ac lin 81 2.40e9 2.48e9
let s11_db = db(2 * v(p1) - 1)
let points = length(s11_db)
if points = 81
  let s11_max_db = vecmax(s11_db)
  print s11_max_db
  set wr_singlescale
  wrdata s11.dat s11_db
else
  echo error: the s11 sweep holds $&points points, 81 expected
end
.endc

.end
