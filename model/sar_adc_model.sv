// Real-number model of the lift-charge converter. The logic of rtl/ drives
// models of the track-and-hold, the charge-sharing DAC and the comparator,
// whose parameters come from block runs at one corner and conversion rate
// (+parameters=FILE). The comparator's noise is seeded with +seed=N.
`timescale 1ns/1ps

module sar_adc_model (
    input  real        vin,
    input  real        vin_slope,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] trim,
    output logic [9:0] code,
    output logic       done
);

    logic       track, pre, clkc, comp;
    logic [8:0] connect, pol;
    real        held, vpn;

    sar_logic logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .comp    (comp),
        .track   (track),
        .pre     (pre),
        .clkc    (clkc),
        .connect (connect),
        .pol     (pol),
        .code    (code),
        .done    (done)
    );

    track_hold_model track_hold (
        .track     (track),
        .vin       (vin),
        .vin_slope (vin_slope),
        .held      (held)
    );

    cs_dac_model cs_dac (
        .held    (held),
        .connect (connect),
        .pol     (pol),
        .vpn     (vpn)
    );

    comparator_model comparator (
        .clkc (clkc),
        .vpn  (vpn),
        .trim (trim),
        .comp (comp)
    );

endmodule
