`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       comp,
    output logic       cal_done,
    output logic       strobe,
    output logic [5:0] code,
    output logic       half
);

    // cycles left for the tia to settle after each trial code
    localparam logic [3:0] SETTLE = 4'd9;

    logic [2:0] enable_sync;
    logic       start;
    logic       busy;
    logic [2:0] index;
    logic [3:0] count;

    // cal_en synchroniser and rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[1:0], cal_en};

    assign start = enable_sync[1] & ~enable_sync[2];

    // search from the mid code, half-lsb unit on until the last decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            index    <= 3'd5;
            count    <= 4'd0;
            code     <= 6'b100000;
            half     <= 1'b0;
            strobe   <= 1'b0;
            cal_done <= 1'b0;
        end else if (start) begin
            busy     <= 1'b1;
            index    <= 3'd5;
            count    <= 4'd0;
            code     <= 6'b100000;
            half     <= 1'b1;
            strobe   <= 1'b0;
            cal_done <= 1'b0;
        end else if (busy) begin
            if (count == SETTLE) begin
                // comp high: bbp - bbn still positive, so the trial bit is too much
                strobe <= 1'b0;
                count  <= 4'd0;
                if (comp)
                    code[index] <= 1'b0;
                if (index == 3'd0) begin
                    busy     <= 1'b0;
                    half     <= 1'b0;
                    cal_done <= 1'b1;
                end else begin
                    code[index - 3'd1] <= 1'b1;
                    index <= index - 3'd1;
                end
            end else begin
                count  <= count + 4'd1;
                strobe <= (count == SETTLE - 4'd1);
            end
        end
    end

endmodule
