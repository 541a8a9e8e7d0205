* kasrx_sar: calibration logic in d_cosim behind one standard-cell inverter at each pin, whose
* levels cells/kasrx_sar_pins.sv complements. The inv_1 has the output devices of the buf_1 and of
* the dfrbp_1 flip-flop's Q (nmos 0.74 um, pmos 1.12 um, from the kit's cell netlist), so the analog
* side sees the same drive, and the simulator evaluates half the transistors of a buffer.

.subckt kasrx_sar vdd vss clk rst_n cal_en comp cal_done strobe b5 b4 b3 b2 b1 b0 half

* input cells
xin_clk clk_n clk vdd vss sg13g2_inv_1
xin_rst_n rst_n_n rst_n vdd vss sg13g2_inv_1
xin_cal_en cal_en_n cal_en vdd vss sg13g2_inv_1
xin_comp comp_n comp vdd vss sg13g2_inv_1

* threshold at mid supply with no undefined band, because an x on clk counts as an edge in verilog
ain [clk_n rst_n_n cal_en_n comp_n] [clk_d rst_n_d cal_en_d comp_d] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, ports in module order: inputs, then outputs with vectors msb first
alogic [clk_d rst_n_d cal_en_d comp_d]
+ [cal_done_d strobe_d b5_d b4_d b3_d b2_d b1_d b0_d half_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/kasrx_sar.vvp"] delay=150p

* edges about as fast as a standard-cell output
aout [cal_done_d strobe_d b5_d b4_d b3_d b2_d b1_d b0_d half_d]
+ [cal_done_a strobe_a b5_a b4_a b3_a b2_a b1_a b0_a half_a] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output cells
xout_cal_done cal_done cal_done_a vdd vss sg13g2_inv_1
xout_strobe strobe strobe_a vdd vss sg13g2_inv_1
xout_b5 b5 b5_a vdd vss sg13g2_inv_1
xout_b4 b4 b4_a vdd vss sg13g2_inv_1
xout_b3 b3 b3_a vdd vss sg13g2_inv_1
xout_b2 b2 b2_a vdd vss sg13g2_inv_1
xout_b1 b1 b1_a vdd vss sg13g2_inv_1
xout_b0 b0 b0_a vdd vss sg13g2_inv_1
xout_half half half_a vdd vss sg13g2_inv_1

.ends
