`timescale 1ns / 1ps

// Mismatch draws through the model: each draw sets the model's offsets and DAC steps from its
// nominal values and the measured spread, with the mid-code offset swept across one LSB over the
// draws, calibrates with the LO parked and the replica in, and then runs the LO.
module cal_sweep;

    localparam real PI = 3.14159265358979;

`include "sweep_parameters.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    logic lo_run = 1'b0;
    logic lo_on = 1'b0;

    logic       cal_done, strobe, half, decision;
    logic [5:0] code;
    real        bbp, bbn;

    kasrx_model model (
        .rf_in(0.0), .lo_run(lo_run), .lo_on(lo_on), .code(code), .half(half),
        .strobe(strobe), .bbp(bbp), .bbn(bbn), .decision(decision)
    );

    sar logic_under_test (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .comp(decision),
        .cal_done(cal_done), .strobe(strobe), .code(code), .half(half)
    );

    always #25 clk = ~clk;

    integer seed = SEED;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1e6;
    endfunction

    integer results, cycles;
    real lsb, parked, running;
    real sigma_step [0:5] = '{SIGMA_STEP0, SIGMA_STEP1, SIGMA_STEP2, SIGMA_STEP3, SIGMA_STEP4, SIGMA_STEP5};
    real nominal_step [0:5];

    initial begin
        results = $fopen(TABLE, "w");
        $fdisplay(results, "draw,code,cycles,parked_mv,running_mv,ota_offset_mv,mid_offset_mv,comp_offset_mv");
        lsb = model.STEP5 / 32.0;
        for (int index = 0; index < 6; index++)
            nominal_step[index] = model.step[index];

        for (int draw = 0; draw < DRAWS; draw++) begin
            rst_n = 1'b0;
            cal_en = 1'b0;
            lo_run = 1'b0;
            lo_on = 1'b0;

            model.vos_ota = model.VOS_OTA + SIGMA_VOS_OTA * normal();
            model.v_mid = model.V_MID + SIGMA_V_MID * normal() + ((draw + 0.5) / DRAWS - 0.5) * lsb;
            model.vos_comp = model.VOS_COMP + SIGMA_VOS_COMP * normal();
            for (int index = 0; index < 6; index++)
                model.step[index] = nominal_step[index] + sigma_step[index] * normal();
            model.half_step = model.HALF_STEP + SIGMA_HALF_STEP * normal();

            // settled at the mid code before the enable
            #100 rst_n = 1'b1;
            #1000 @(negedge clk) cal_en = 1'b1;
            cycles = 0;
            while (cal_done !== 1'b1 && cycles < 100) begin
                @(posedge clk);
                #1;
                cycles += 1;
            end
            #1000 parked = bbp - bbn;

            lo_run = 1'b1;
            lo_on = 1'b1;
            #2000 running = bbp - bbn;

            $fdisplay(results, "%0d,%0d,%0d,%.4f,%.4f,%.4f,%.4f,%.4f", draw, int'(code) - 32, cycles,
                      1e3 * parked, 1e3 * running, 1e3 * model.vos_ota, 1e3 * model.v_mid, 1e3 * model.vos_comp);
        end

        $fclose(results);
        $display("draws = %0d", DRAWS);
        $finish;
    end

endmodule
