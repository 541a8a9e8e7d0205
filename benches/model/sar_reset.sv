`timescale 1ns / 1ps

// Reset test of the SAR logic: reset falls from unknown at 1 ns and is held with cal_en and comp
// unknown, then released with cal_en low. Every output bit that is unknown at a check is
// counted once. A second copy has reset low from time zero, which gives its asynchronous reset
// no falling edge until the first clock edge; its unknown outputs at 1 ns are counted apart.
module sar_reset;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cal_en = 1'bx;
    logic comp = 1'bx;

    logic       cal_done, strobe, half;
    logic [5:0] code;

    sar dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .comp(comp),
        .cal_done(cal_done), .strobe(strobe), .code(code), .half(half)
    );

    logic       early_done, early_strobe, early_half;
    logic [5:0] early_code;

    sar held_from_zero (
        .clk(clk), .rst_n(1'b0), .cal_en(1'b0), .comp(1'b0),
        .cal_done(early_done), .strobe(early_strobe), .code(early_code), .half(early_half)
    );

    always #25 clk = ~clk;

    logic [8:0] unknown = '0;

    task automatic check();
        logic [8:0] outputs;
        outputs = {cal_done, strobe, half, code};
        for (int index = 0; index < 9; index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
    endtask

    int unknown_from_zero = 0;

    initial begin
        #1 unknown_from_zero = $countbits({early_done, early_strobe, early_half, early_code}, 'x, 'z);
        rst_n = 1'b0;
        #1 check();
        repeat (5) @(posedge clk);
        #1 check();

        @(negedge clk);
        cal_en = 1'b0;
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1 check();
        end

        // comp is only read while a search runs
        comp = 1'bx;
        repeat (5) begin
            @(posedge clk);
            #1 check();
        end

        $display("checks = 12");
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("unknown_outputs_reset_from_zero = %0d", unknown_from_zero);
        $finish;
    end

endmodule
