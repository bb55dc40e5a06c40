// Conversion control of the lift-charge SAR converter. A 4-bit cycle counter
// runs 16 cycles a conversion: four of tracking and precharge, ten decisions
// and two to load the code. Every register moves on the falling clock edge,
// and the comparator clock is the rising half of CLK in the decision cycles.
// Power-down arrives asynchronously and holds the counter in its last cycle
// with every switch open.
`timescale 1ns/1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic       track,
    output logic       pre,
    output logic       clkc,
    output logic [8:0] connect,
    output logic [8:0] pol,
    output logic [9:0] code,
    output logic       done
);

    localparam logic [3:0] LastTrack    = 4'd3;
    localparam logic [3:0] FirstDecide  = 4'd4;
    localparam logic [3:0] LastDecide   = 4'd13;
    localparam logic [3:0] LoadCode     = 4'd14;
    localparam logic [3:0] Idle         = 4'd15;

    logic       pd_meta, pd_sync;
    logic [3:0] cycle, next_cycle;
    logic       decide_enable;
    logic [9:0] bits;
    logic [3:0] bit_index;

    // power-down synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    assign next_cycle = pd_sync ? Idle : cycle + 4'd1;

    // Decision cycle c resolves bit 13 - c.
    assign bit_index = LastDecide - cycle;

    // sequencer and switch control
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= Idle;
            track         <= 1'b0;
            pre           <= 1'b0;
            decide_enable <= 1'b0;
            connect       <= '0;
            pol           <= '0;
            bits          <= '0;
        end else begin
            cycle         <= next_cycle;
            track         <= !pd_sync && next_cycle <= LastTrack;
            pre           <= !pd_sync && next_cycle <= LastTrack;
            decide_enable <= !pd_sync && next_cycle >= FirstDecide && next_cycle <= LastDecide;

            if (pd_sync || cycle == LoadCode) begin
                connect <= '0;
                pol     <= '0;
            end else if (cycle >= FirstDecide && cycle < LastDecide) begin
                // POL and CONNECT of one capacitor change together here; the
                // DAC driver delays the sharing switches behind the polarity.
                pol[bit_index - 4'd1]     <= comp;
                connect[bit_index - 4'd1] <= 1'b1;
            end

            if (!pd_sync && cycle >= FirstDecide && cycle <= LastDecide)
                bits[bit_index] <= comp;
        end
    end

    // output register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= !pd_sync && cycle == LoadCode;
            if (!pd_sync && cycle == LoadCode)
                code <= bits;
        end
    end

    // decide_enable only changes while clk is low, so the gated clock has no glitch
    assign clkc = clk & decide_enable;

endmodule
