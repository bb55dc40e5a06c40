// Flat wrapper for d_cosim: vlnggen reorders ports, so every input and output travels in one vector.
`timescale 1ns/1ps

module sar_logic_cosim (
    input  logic [3:0]  din,
    output logic [31:0] dout
);

    // din:  comp pd rst_n clk
    // dout: done code[9:0] pol[8:0] connect[8:0] clkc pre track
    sar_logic logic_core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .pd      (din[2]),
        .comp    (din[3]),
        .track   (dout[0]),
        .pre     (dout[1]),
        .clkc    (dout[2]),
        .connect (dout[11:3]),
        .pol     (dout[20:12]),
        .code    (dout[30:21]),
        .done    (dout[31])
    );

endmodule
