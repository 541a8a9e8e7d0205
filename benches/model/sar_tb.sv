`timescale 1ns / 1ps

// Self-checking testbench of the SAR logic around the model at its typical parameters, LO
// parked with the replica in, as during calibration. Each case sets the output offset at the
// mid code and calibrates, without a reset between cases, so every case after the first is a
// repeated calibration.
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

    logic       cal_done, strobe, half, decision;
    logic [5:0] code;
    real        bbp, bbn;

    kasrx_model model (
        .rf_in(0.0), .lo_run(1'b0), .lo_on(1'b0), .code(code), .half(half),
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
    real lsb, tau, offset;
    real boundary_offsets [4] = '{0.3, -0.3, 0.1, -0.1};
    integer seed = SEED;

    // output against the comparator's threshold at a signed code, half unit off
    function automatic real settled(input int value);
        return model.dac_output(6'(value + 32), 1'b0) - model.vos_comp;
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
        $display("FAIL case %0d: %s", cases, what);
    endtask

    task automatic calibrate(input real offset);
        int expected, neighbour, cycles;
        real margin, reach;
        logic dropped;
        logic [5:0] final_code;

        cases += 1;
        model.v_mid = offset;
        expected = nearest();
        neighbour = settled(expected) > 0.0 ? expected - 1 : expected + 1;
        margin = (0.5 * lsb - $abs(settled(expected))) / lsb;
        reach = ($abs(signed_code(code)) + 16) * $exp(-450.0 / tau);

        @(negedge clk) cal_en = 1'b0;
        repeat (3) @(negedge clk);
        cal_en = 1'b1;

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
        if (cal_done !== 1'b1)
            fail($sformatf("cal_done not raised within %0d cycles", cycles));
        else if (cycles > 63)
            fail($sformatf("cal_done after %0d cycles", cycles));

        final_code = code;
        if ($isunknown(final_code))
            fail("final code unknown");
        else if (signed_code(final_code) != expected) begin
            if (signed_code(final_code) == neighbour && margin < reach) begin
                tolerated += 1;
                $display("tolerated case %0d: offset %.3f mV, %.2f LSB from the boundary, reach %.2f LSB: code %0d, nearest %0d",
                         cases, 1e3 * offset, margin, reach, signed_code(final_code), expected);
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

        $display("cases = %0d", cases);
        $display("tolerated = %0d", tolerated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
