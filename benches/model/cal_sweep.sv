`timescale 1ns / 1ps

// Mismatch draws through the model: each draw sets the model's offsets and DAC steps from its
// nominal values and the measured spread, with the mid-code offset swept across one LSB over the
// draws, and runs the calibration sequence from reset. The output is read after the parked
// search, 0.5 us after the LO start as the running search begins (LNA still muted), and with the
// LNA on after the running search.
module cal_sweep;

    localparam real PI = 3.14159265358979;

`include "sweep_parameters.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    logic lo_run = 1'b0;
    logic lo_on = 1'b0;
    logic lna_on = 1'b0;

    logic       cal_done, strobe, half, decision;
    logic [5:0] code;
    real        bbp, bbn;

    kasrx_model model (
        .rf_in(0.0), .lo_run(lo_run), .lo_on(lo_on), .lna_on(lna_on), .code(code), .half(half),
        .strobe(strobe), .bbp(bbp), .bbn(bbn), .decision(decision)
    );

    sar logic_under_test (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .comp(decision),
        .cal_done(cal_done), .strobe(strobe), .code(code), .half(half)
    );

    always #25 clk = ~clk;

    integer seed = SEED;

    // the LO-induced term has a stream of its own, so the other draws stay as they were without it
    integer lo_seed = SEED + 1;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1e6;
    endfunction

    function automatic real lo_normal();
        return $dist_normal(lo_seed, 0, 1000000) / 1e6;
    endfunction

    // clock cycles from now until cal_done has fallen and risen again, at most 100
    task automatic wait_done(output integer cycles);
        logic dropped;
        dropped = cal_done !== 1'b1;
        cycles = 0;
        while (!(dropped && cal_done === 1'b1) && cycles < 100) begin
            @(posedge clk);
            #1;
            cycles += 1;
            if (cal_done !== 1'b1)
                dropped = 1'b1;
        end
    endtask

    integer results, parked_cycles, running_cycles;
    logic [5:0] parked_code;
    real lsb, parked, before_search, running;
    real sigma_step [0:5] = '{SIGMA_STEP0, SIGMA_STEP1, SIGMA_STEP2, SIGMA_STEP3, SIGMA_STEP4, SIGMA_STEP5};
    real nominal_step [0:5];

    initial begin
        results = $fopen(TABLE, "w");
        $fdisplay(results, "draw,parked_code,running_code,parked_cycles,running_cycles,parked_mv,before_mv,running_mv,ota_offset_mv,mid_offset_mv,comp_offset_mv,lo_offset_mv");
        lsb = model.STEP5 / 32.0;
        for (int index = 0; index < 6; index++)
            nominal_step[index] = model.step[index];

        for (int draw = 0; draw < DRAWS; draw++) begin
            rst_n = 1'b0;
            cal_en = 1'b0;
            lo_run = 1'b0;
            lo_on = 1'b0;
            lna_on = 1'b0;

            model.vos_ota = model.VOS_OTA + SIGMA_VOS_OTA * normal();
            model.v_mid = model.V_MID + SIGMA_V_MID * normal() + ((draw + 0.5) / DRAWS - 0.5) * lsb;
            model.vos_comp = model.VOS_COMP + SIGMA_VOS_COMP * normal();
            for (int index = 0; index < 6; index++)
                model.step[index] = nominal_step[index] + sigma_step[index] * normal();
            model.half_step = model.HALF_STEP + SIGMA_HALF_STEP * normal();
            model.vos_lo = model.VOS_LO + SIGMA_VOS_LO * lo_normal();

            // parked search, settled at the mid code before the enable
            #100 rst_n = 1'b1;
            #1000 @(negedge clk) cal_en = 1'b1;
            wait_done(parked_cycles);
            parked_code = code;
            #1000 parked = bbp - bbn;

            // LO start with the LNA muted, running search 0.5 us later
            cal_en = 1'b0;
            lo_run = 1'b1;
            lo_on = 1'b1;
            #500 before_search = bbp - bbn;
            cal_en = 1'b1;
            wait_done(running_cycles);

            // receive
            lna_on = 1'b1;
            #1000 running = bbp - bbn;

            $fdisplay(results, "%0d,%0d,%0d,%0d,%0d,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f", draw,
                      int'(parked_code) - 32, int'(code) - 32, parked_cycles, running_cycles,
                      1e3 * parked, 1e3 * before_search, 1e3 * running,
                      1e3 * model.vos_ota, 1e3 * model.v_mid, 1e3 * model.vos_comp, 1e3 * model.vos_lo);
        end

        $fclose(results);
        $display("draws = %0d", DRAWS);
        $finish;
    end

endmodule
