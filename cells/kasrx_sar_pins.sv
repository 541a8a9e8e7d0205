`timescale 1ns / 1ps

// The SAR as kasrx_sar co-simulates it: each pin of the logic is the input or the output of one
// sg13g2_inv_1 at the boundary, so the logic reads and drives the complement of every level on
// the analog side. The search itself is rtl/sar.sv, unchanged.
module sar_pins (
    input  logic       clk_n,
    input  logic       rst_n_n,
    input  logic       cal_en_n,
    input  logic       comp_n,
    output logic       cal_done_n,
    output logic       strobe_n,
    output logic [5:0] code_n,
    output logic       half_n
);

    logic       cal_done;
    logic       strobe;
    logic [5:0] code;
    logic       half;

    sar search (
        .clk      (~clk_n),
        .rst_n    (~rst_n_n),
        .cal_en   (~cal_en_n),
        .comp     (~comp_n),
        .cal_done (cal_done),
        .strobe   (strobe),
        .code     (code),
        .half     (half)
    );

    assign cal_done_n = ~cal_done;
    assign strobe_n   = ~strobe;
    assign code_n     = ~code;
    assign half_n     = ~half;

endmodule
