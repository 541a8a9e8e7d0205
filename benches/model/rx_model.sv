`timescale 1ns / 1ps

// The rx bench's timeline on the model: the parked search from 0.4 us, the LO from 4 us, the
// running search from 4.5 us with the LNA muted, then the LNA and a 2.441 GHz tone from 7.7 us,
// read over 8.2 us to 9.2 us at 1 MHz.
module rx_model;

    localparam real AMPLITUDE = 1e-3;
    localparam real BASEBAND = 1e6;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    logic lo_run = 1'b0;
    logic lo_on = 1'b0;
    logic lna_on = 1'b0;
    real  rf_in = 0.0;

    logic       cal_done, strobe, half, decision;
    logic [5:0] code;
    real        bbp, bbn;

    kasrx_model model (
        .rf_in(rf_in), .lo_run(lo_run), .lo_on(lo_on), .lna_on(lna_on), .code(code), .half(half),
        .strobe(strobe), .bbp(bbp), .bbn(bbn), .decision(decision)
    );

    sar logic_under_test (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .comp(decision),
        .cal_done(cal_done), .strobe(strobe), .code(code), .half(half)
    );

`include "model_parameters.svh"

    initial #10 forever #25 clk = ~clk;

    always #1 rf_in = lna_on ? AMPLITUDE * $cos(2.0 * PI * BASEBAND * ($realtime - 7700.0) * 1e-9) : 0.0;

    real sum_cos = 0.0, sum_sin = 0.0, sum_dc = 0.0;
    integer samples = 0;
    real done_time = -1.0;
    real parked_v;

    real running_done = -1.0;
    always @(posedge cal_done)
        if (done_time < 0)
            done_time = $realtime;
        else if (running_done < 0)
            running_done = $realtime;

    initial begin
        #100 rst_n = 1'b1;
        #300 cal_en = 1'b1;
        #3400 cal_en = 1'b0;
        #100 parked_v = bbp - bbn;
        #100 lo_run = 1'b1;
        lo_on = 1'b1;
        #500 cal_en = 1'b1;
        #3200 lna_on = 1'b1;
        #500;
        repeat (1000) begin
            #1;
            sum_cos += (bbp - bbn) * $cos(2.0 * PI * BASEBAND * $realtime * 1e-9);
            sum_sin += (bbp - bbn) * $sin(2.0 * PI * BASEBAND * $realtime * 1e-9);
            sum_dc += bbp - bbn;
            samples += 1;
        end
        if (done_time < 0 || done_time > 4000.0) begin
            $display("error: the parked search was not done before the LO started");
            $fatal(1);
        end
        if (running_done < 0 || running_done > 7700.0) begin
            $display("error: the running search was not done before lna_on rose");
            $fatal(1);
        end
        $display("model_gain_db = %.6g", 20.0 * $log10(2.0 * $sqrt(sum_cos ** 2 + sum_sin ** 2) / samples / AMPLITUDE));
        $display("model_lna_gm_ms = %.6g", 1e3 * model.GM);
        $display("model_share = %.6g", model.SHARE);
        $display("model_zt_ohm = %.6g", model.ZT);
        $display("model_pole_mhz = %.6g", 1e-6 * model.POLE);
        $display("model_noise_gain_parked = %.6g", model.noise_gain(1'b0, 1'b1));
        $display("model_noise_gain_replica = %.6g", model.noise_gain(1'b0, 1'b0));
        $display("model_noise_gain_running = %.6g", model.noise_gain(1'b1, 1'b1));
        $display("model_ota_offset_mv = %.6g", 1e3 * model.vos_ota);
        $display("model_comp_offset_mv = %.6g", 1e3 * model.vos_comp);
        $display("model_lsb_mv = %.6g", 1e3 * model.step[5] / 32.0);
        $display("model_half_mv = %.6g", 1e3 * model.half_step);
        $display("model_code = %0d", $signed({~code[5], code[4:0]}));
        $display("model_residual_parked_mv = %.6g", 1e3 * parked_v);
        $display("model_residual_running_mv = %.6g", 1e3 * sum_dc / samples);
        $display("model_cal_done_us = %.6g", done_time * 1e-3);
        $finish;
    end

endmodule
