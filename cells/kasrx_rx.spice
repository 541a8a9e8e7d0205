* kasrx_rx: in-phase receive channel, antenna pin to differential baseband
.include kasrx_sar.spice

* LNA with its coils, which stay outside the drawn core
.subckt kasrx_front vdd vss rfin lna_out bias_lna lna_on
xlg rfin gate coil_lg
xls src vss coil_ls
xld vdd lna_out coil_ld
xlna vdd vss gate src lna_out bias_lna lna_on kasrx_lna
xw_gate gate vss cparasitic c=20f
.ends kasrx_front

.subckt kasrx_rx vdd vss rfin lop lon iref clk rst_n cal_en cal_done lo_on lna_on bbp bbn
xbias vdd vss iref bias_lna bias_tia bias_dac kasrx_bias
xfront vdd vss rfin lna_out bias_lna lna_on kasrx_front
xmixer lna_out lop lon inp inn vss kasrx_mixer
xtia vdd vss inp inn bbp bbn bias_tia lo_on kasrx_tia
xdac vdd vss inp inn bias_dac code5 code4 code3 code2 code1 code0 half kasrx_dac
xcomparator vdd vss bbp bbn strobe decision kasrx_comparator
xsar vdd vss clk rst_n cal_en decision cal_done strobe code5 code4 code3 code2 code1 code0 half kasrx_sar

* wiring between blocks, estimated
xw_lna lna_out vss cparasitic c=30f
xw_inp inp vss cparasitic c=15f
xw_inn inn vss cparasitic c=15f
xw_bbp bbp vss cparasitic c=10f
xw_bbn bbn vss cparasitic c=10f
xw_strobe strobe vss cparasitic c=5f
.ends kasrx_rx
