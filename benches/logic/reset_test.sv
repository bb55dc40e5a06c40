// Reset of sar_logic from power-up, with the clock running or stopped and PD either way
`timescale 1ns/1ps

module reset_test;

    localparam real Period = 250.0;
    localparam int  Cases = 6;
    localparam int  OutputBits = 32;

    // case c: clock stopped low, stopped high or running (c / 2), PD = c % 2
    logic [Cases-1:0] clk, pd;
    logic             rst_n, comp;
    logic [OutputBits-1:0] outputs [Cases];
    integer unknown, checks;

    for (genvar c = 0; c < Cases; c++) begin : dut
        logic       track, pre, clkc, done;
        logic [8:0] connect, pol;
        logic [9:0] code;

        sar_logic logic_core (
            .clk     (clk[c]),
            .rst_n   (rst_n),
            .pd      (pd[c]),
            .comp    (comp),
            .track   (track),
            .pre     (pre),
            .clkc    (clkc),
            .connect (connect),
            .pol     (pol),
            .code    (code),
            .done    (done)
        );

        assign outputs[c] = {track, pre, clkc, connect, pol, code, done};
    end

    task automatic check(input string when);
        for (int c = 0; c < Cases; c++) begin
            int count;
            count = 0;
            for (int b = 0; b < OutputBits; b++)
                if (outputs[c][b] === 1'bx || outputs[c][b] === 1'bz)
                    count++;
            if (count != 0)
                $display("reset test: case %0d (clock %s, PD %0d) has %0d unknown output bits %s: %b",
                         c, c / 2 == 0 ? "low" : c / 2 == 1 ? "high" : "running", pd[c], count, when, outputs[c]);
            unknown += count;
        end
        checks++;
    endtask

    // Every input is driven from the start, and the reset falls once the
    // registers wait on it, so that its edge is seen at time zero too.
    initial begin
        unknown = 0;
        checks = 0;
        comp = 1'b0;
        rst_n = 1'b1;
        for (int c = 0; c < Cases; c++) begin
            clk[c] = c / 2 == 1;
            pd[c] = c % 2;
        end

        #10 rst_n = 1'b0;
        #(3.3 * Period) check("in reset");
        comp = 1'b1;
        #(2 * Period) check("in reset with COMP high");
        rst_n = 1'b1;
        #1 check("just after reset");
        #(5 * Period) check("five periods after reset");
        #(40 * Period) check("forty periods after reset");

        $display("reset test: %0d checks of %0d cases", checks, Cases);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

    // the running clocks
    initial begin
        #(Period / 4);
        forever begin
            #(Period / 2);
            clk[4] = !clk[4];
            clk[5] = !clk[5];
        end
    end

endmodule
