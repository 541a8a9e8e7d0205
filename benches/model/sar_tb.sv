`timescale 1ns / 1ps

// Self-checking testbench of the SAR logic around the model at its typical parameters. Each case
// sets the output offset at the mid code and calibrates with the LO parked and the replica in,
// without a reset between cases, so every case after the first is a repeated calibration. The
// sequences that follow each start from reset with an offset that appears only while the LO runs:
// a parked search, the LO start, a second search 0.5 us later with the LNA muted, then the LNA on.
//
// A trial is strobed 450 ns after its code is set, so the model's output is still
// exp(-450 ns / tau) of the last step away from its final value. The first trial follows the
// jump from the code held since the last calibration to the mid code, and the next one a
// 16 LSB step, so a decision can be wrong where the offset lies within
// (|held code| + 16) exp(-450 ns / tau) LSB of the boundary beside the nearest code. There the
// code across that boundary is accepted too and the case is counted as tolerated; everywhere
// else the final code must be the nearest code.
module sar_tb;

    localparam int SEED = 20261225;
    localparam int RANDOM_CASES = 40;
    localparam int HOLD_CYCLES = 40;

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

    sar dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .comp(decision),
        .cal_done(cal_done), .strobe(strobe), .code(code), .half(half)
    );

    always #25 clk = ~clk;

    int failures = 0;
    int cases = 0;
    int tolerated = 0;
    int sequences = 0;
    string current;
    real lsb, tau, offset;
    real boundary_offsets [4] = '{0.3, -0.3, 0.1, -0.1};
    integer seed = SEED;

    // output against the comparator's threshold at a signed code, half unit off, in the present
    // lo state
    function automatic real settled(input int value);
        return model.offset(lo_run, lo_on) + model.dac_output(6'(value + 32), 1'b0) - model.vos_comp;
    endfunction

    function automatic int nearest();
        int best;
        best = -32;
        for (int value = -31; value <= 31; value++)
            if ($abs(settled(value)) < $abs(settled(best)))
                best = value;
        return best;
    endfunction

    function automatic int signed_code(input logic [5:0] bits);
        return int'(bits) - 32;
    endfunction

    task automatic fail(input string what);
        failures += 1;
        $display("FAIL %s: %s", current, what);
    endtask

    // one search from the rise of cal_en, which the caller makes; returns the code that the
    // output may end on, the nearest or the tolerated neighbour
    task automatic search(output int accepted);
        int expected, neighbour, cycles;
        real margin, reach, offset;
        logic dropped;
        logic [5:0] final_code;

        offset = settled(0) + model.vos_comp;
        expected = nearest();
        accepted = expected;
        neighbour = settled(expected) > 0.0 ? expected - 1 : expected + 1;
        margin = (0.5 * lsb - $abs(settled(expected))) / lsb;
        reach = ($abs(signed_code(code)) + 16) * $exp(-450.0 / tau);

        // cal_done of the last case falls first, then rises
        cycles = 0;
        dropped = 1'b0;
        while (cycles < 100) begin
            @(posedge clk);
            #1;
            cycles += 1;
            if (cal_done === 1'b0)
                dropped = 1'b1;
            if (dropped && cal_done === 1'b1)
                break;
        end
        if (!dropped)
            fail("cal_done never fell, so no search started");
        else if (cal_done !== 1'b1)
            fail($sformatf("cal_done not raised within %0d cycles", cycles));
        else if (cycles > 63)
            fail($sformatf("cal_done after %0d cycles", cycles));

        final_code = code;
        if ($isunknown(final_code))
            fail("final code unknown");
        else if (signed_code(final_code) != expected) begin
            if (signed_code(final_code) == neighbour && margin < reach) begin
                tolerated += 1;
                accepted = neighbour;
                $display("tolerated %s: offset %.3f mV, %.2f LSB from the boundary, reach %.2f LSB: code %0d, nearest %0d",
                         current, 1e3 * offset, margin, reach, signed_code(final_code), expected);
            end else
                fail($sformatf("offset %.3f mV: code %0d, nearest %0d", 1e3 * offset, signed_code(final_code), expected));
        end
        if (half !== 1'b0)
            fail("half unit still on after cal_done");

        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (code !== final_code || cal_done !== 1'b1 || strobe !== 1'b0 || half !== 1'b0) begin
                fail("code, cal_done, strobe or half moved after cal_done");
                break;
            end
        end
    endtask

    task automatic calibrate(input real offset);
        int accepted;

        cases += 1;
        current = $sformatf("case %0d", cases);
        model.v_mid = offset;

        @(negedge clk) cal_en = 1'b0;
        repeat (3) @(negedge clk);
        cal_en = 1'b1;
        search(accepted);
    endtask

    // the calibration sequence from reset; mid is the parked output offset at the mid code, ota
    // the OTA's input offset and lo the offset added while the LO runs, all in V
    task automatic run_sequence(input real mid, input real ota, input real lo);
        int accepted;
        logic [5:0] parked, held;
        real residual;

        sequences += 1;

        // reset, LO parked, LNA muted
        rst_n = 1'b0;
        cal_en = 1'b0;
        lo_run = 1'b0;
        lo_on = 1'b0;
        lna_on = 1'b0;
        model.v_mid = mid;
        model.vos_ota = ota;
        model.vos_lo = lo;
        #100 rst_n = 1'b1;

        // parked search
        #1000 @(negedge clk);
        current = $sformatf("sequence %0d, parked search", sequences);
        cal_en = 1'b1;
        search(accepted);
        parked = code;

        // LO start, then the running search
        @(negedge clk);
        cal_en = 1'b0;
        lo_run = 1'b1;
        lo_on = 1'b1;
        #500;
        current = $sformatf("sequence %0d, running search", sequences);
        cal_en = 1'b1;
        search(accepted);

        // receive
        held = code;
        lna_on = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (code !== held || cal_done !== 1'b1) begin
                fail("code or cal_done moved after the LNA came on");
                break;
            end
        end
        residual = bbp - bbn;
        if ($abs(residual - model.vos_comp - settled(accepted)) > 0.01 * lsb)
            fail($sformatf("running residual %.3f mV, %.3f mV at code %0d expected",
                           1e3 * residual, 1e3 * (settled(accepted) + model.vos_comp), accepted));
        else
            $display("sequence %0d: codes %0d parked and %0d running, running residual %.3f mV",
                     sequences, signed_code(parked), signed_code(held), 1e3 * residual);
    endtask

    initial begin
        lsb = model.step[5] / 32.0;
        tau = 1e9 / (2.0 * 3.14159265358979 * model.POLE);
        #110 rst_n = 1'b1;

        // both ends of the range, one past each, and the mid code
        calibrate(0.0);
        calibrate(31.2 * lsb);
        calibrate(-30.8 * lsb);
        calibrate(45.0 * lsb);
        calibrate(-45.0 * lsb);

        // 0.3 LSB and 0.1 LSB either side of boundaries, both signs, each from the mid code
        for (int boundary = -31; boundary <= 31; boundary += 7)
            foreach (boundary_offsets[index]) begin
                calibrate(0.0);
                calibrate((boundary + 0.5 + boundary_offsets[index]) * lsb);
            end

        // spread over the range
        repeat (RANDOM_CASES) begin
            offset = ($random(seed) % 3101) / 100.0 * lsb;
            calibrate(offset);
        end

        // a reset part way through, then a calibration
        model.v_mid = 10.0 * lsb;
        @(negedge clk) cal_en = 1'b0;
        repeat (3) @(negedge clk);
        cal_en = 1'b1;
        repeat (20) @(posedge clk);
        rst_n = 1'b0;
        #30;
        if (cal_done !== 1'b0 || code !== 6'b100000 || half !== 1'b0 || strobe !== 1'b0)
            fail("outputs not at their reset values during reset");
        rst_n = 1'b1;
        calibrate(-12.7 * lsb);

        // whole sequences: LO-induced offsets alone, then with mid-code and OTA offsets
        run_sequence(0.0, 0.0, 3e-3);
        run_sequence(0.0, 0.0, -3e-3);
        run_sequence(0.0, 0.0, 10e-3);
        run_sequence(0.0, 0.0, -10e-3);
        run_sequence(0.0, 0.0, 21e-3);
        run_sequence(0.0, 0.0, -21e-3);
        run_sequence(4.0e-3, 1.2e-3, -6.1e-3);
        run_sequence(-9.0e-3, -0.9e-3, 12.5e-3);
        run_sequence(1.5e-3, 2.0e-3, 17.0e-3);
        run_sequence(-2.0e-3, -1.6e-3, -19.0e-3);

        $display("cases = %0d", cases);
        $display("sequences = %0d", sequences);
        $display("tolerated = %0d", tolerated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
