// Self-checking bench of sar_logic inside the real-number model
`timescale 1ns/1ps

module logic_bench;

    localparam int Cycles = 16;
    localparam int Capacitors = 9;
    // The whole run is about 60 conversions, so this only stops a hung bench.
    localparam int MaxClockCycles = 4000;

    real        vin, vin_slope, period, vlsb;
    logic       clk, rst_n, pd;
    logic [5:0] trim;
    logic [9:0] code;
    logic       done;

    sar_adc_model adc (
        .vin       (vin),
        .vin_slope (vin_slope),
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .trim      (trim),
        .code      (code),
        .done      (done)
    );

    wire       track = adc.logic_core.track;
    wire       pre = adc.logic_core.pre;
    wire       clkc = adc.logic_core.clkc;
    wire [8:0] connect = adc.logic_core.connect;
    wire [8:0] pol = adc.logic_core.pol;

    integer failures, codes_checked, done_count, clock_cycles;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // code of an ideal converter
    function automatic int ideal_code(input real v);
        real position;
        position = $floor(v / vlsb);
        if (position < -512.0)
            return 0;
        if (position > 511.0)
            return 1023;
        return int'(position) + 512;
    endfunction

    // settings
    initial begin
        real total_capacitance;
        period = 1e9 / (Cycles * model_parameters::lookup("sample_rate"));
        total_capacitance = 0.0;
        for (int k = 0; k < Capacitors; k++)
            total_capacitance += model_parameters::indexed("dac_capacitance", k);
        // VREF / (alpha * 511), with alpha the hold capacitance over the DAC's
        vlsb = model_parameters::lookup("vref") * total_capacitance / 511.0;
    end

    // clock
    initial begin
        clk = 1'b0;
        #1;
        forever #(period / 2.0) clk = !clk;
    end

    always @(posedge clk) begin
        clock_cycles++;
        if (clock_cycles > MaxClockCycles) begin
            $display("logic bench: stopped after %0d clock cycles without reaching its end", clock_cycles);
            $finish;
        end
    end

    // One code for each sample: pending is set when TRACK falls and cleared
    // by DONE, or by a power-down or reset that aborts the conversion.
    logic       pending, overdue, done_high;
    int         expected;
    real        sampled;
    realtime    sample_time, done_rise;
    logic [9:0] code_at_done;
    logic       last_track;

    always @(track) begin
        if (track === 1'b0 && last_track === 1'b1) begin
            if (pending && !overdue)
                fail($sformatf("a sample of %0.6f V ended without DONE", sampled));
            pending = 1'b1;
            overdue = 1'b0;
            sampled = vin;
            sample_time = $realtime;
            expected = ideal_code(vin);
        end
        last_track = track;
    end

    always @(posedge clk)
        if (pending && !overdue && $realtime - sample_time > Cycles * period) begin
            fail($sformatf("no DONE within a conversion period of the sample of %0.6f V", sampled));
            overdue = 1'b1;
        end

    always @(posedge done) begin
        done_count++;
        done_high = 1'b1;
        done_rise = $realtime;
        code_at_done = code;
        if (!pending)
            fail($sformatf("DONE without a sample, code %0d", code));
        else if (code !== expected[9:0])
            fail($sformatf("code %0d for %0.6f V, expected %0d", code, sampled, expected));
        else
            codes_checked++;
        pending = 1'b0;
    end

    always @(negedge done) if (done_high) begin
        done_high = 1'b0;
        if ($realtime - done_rise < period - 0.01 || $realtime - done_rise > period + 0.01)
            fail($sformatf("DONE high for %0.3f ns, not one clock period", $realtime - done_rise));
        if (code !== code_at_done)
            fail($sformatf("CODE moved from %0d to %0d while DONE was high", code_at_done, code));
    end

    // Design review R2: POL[k] holds while CONNECT[k] stays high. Both move
    // on one edge, so each change is judged 1 ps later against the values
    // before it. A capacitor that connects or disconnects on that edge may
    // change its polarity.
    logic [8:0] last_connect, last_pol;

    initial begin
        last_connect = '0;
        last_pol = '0;
    end

    always @(connect or pol) begin
        #0.001;
        for (int k = 0; k < Capacitors; k++)
            if (pol[k] !== last_pol[k] && last_connect[k] === 1'b1 && connect[k] === 1'b1)
                fail($sformatf("POL[%0d] changed from %b to %b while CONNECT[%0d] was high", k, last_pol[k], pol[k], k));
        last_connect = connect;
        last_pol = pol;
    end

    // Power-down holds every switch open and CLKC low once PD has passed
    // its synchroniser, which takes up to three falling edges.
    logic powered_down, in_reset;

    always @(powered_down or track or pre or clkc or connect or done)
        if (powered_down && (track !== 1'b0 || pre !== 1'b0 || clkc !== 1'b0 || connect !== '0 || done !== 1'b0))
            fail($sformatf("in power-down TRACK %b PRE %b CLKC %b CONNECT %b DONE %b", track, pre, clkc, connect, done));

    // Reset returns every output to zero at once
    always @(in_reset or track or pre or clkc or connect or pol or code or done)
        if (in_reset && {track, pre, clkc, connect, pol, code, done} !== '0)
            fail($sformatf("in reset TRACK %b PRE %b CLKC %b CONNECT %b POL %b CODE %b DONE %b",
                           track, pre, clkc, connect, pol, code, done));

    // stimulus
    task automatic wait_done(input int limit_cycles, output realtime waited);
        int start_count;
        realtime start;
        start_count = done_count;
        start = $realtime;
        for (int edges = 0; edges < 2 * limit_cycles && done_count == start_count; edges++)
            @(clk);
        waited = $realtime - start;
        if (done_count == start_count)
            fail($sformatf("no DONE within %0d clock cycles", limit_cycles));
    endtask

    task automatic convert(input real v);
        realtime waited;
        vin = v;
        wait_done(2 * Cycles, waited);
        if (sampled != v)
            fail($sformatf("%0.6f V was never sampled", v));
    endtask

    // PD rises now and falls after cycles_held clock cycles, off the clock edges
    realtime released;

    task automatic power_down(input real cycles_held);
        pd = 1'b1;
        pending = 1'b0;
        repeat (3) @(negedge clk);
        #0.001 powered_down = 1'b1;
        #(cycles_held * period);
        powered_down = 1'b0;
        #(0.37 * period) pd = 1'b0;
        released = $realtime;
    endtask

    task automatic first_code_after_power_down(input real v, input string when);
        realtime waited, periods;
        vin = v;
        wait_done(2 * Cycles + 1, waited);
        periods = ($realtime - released) / (Cycles * period);
        if (sampled != v || periods > 2.0)
            fail($sformatf("first code after %s came %0.3f conversion periods after PD fell", when, periods));
        else
            $display("logic bench: first code after %s in %0.3f conversion periods", when, periods);
    endtask

    // code centres at both ends and on both sides of mid-scale, and two
    // inputs beyond the range that must clip
    int   centres [$] = '{0, 1, 2, 255, 384, 509, 510, 511, 512, 513, 514, 640, 767, 1021, 1022, 1023};
    real  beyond [$] = '{-0.55, 0.55};
    int   planned;

    initial begin
        failures = 0;
        codes_checked = 0;
        done_count = 0;
        clock_cycles = 0;
        pending = 1'b0;
        overdue = 1'b0;
        done_high = 1'b0;
        powered_down = 1'b0;
        in_reset = 1'b0;
        vin = 0.0;
        vin_slope = 0.0;
        trim = 6'd32;
        pd = 1'b1;
        rst_n = 1'b1;
        planned = 0;

        // power-up: reset, then a long power-down
        #(0.3 * period) rst_n = 1'b0;
        #(2 * period) rst_n = 1'b1;
        power_down(3 * Cycles);
        first_code_after_power_down((100 - 512 + 0.5) * vlsb, "power-up");
        planned++;

        // known inputs
        foreach (centres[i]) begin
            convert((centres[i] - 512 + 0.5) * vlsb);
            planned++;
        end
        foreach (beyond[i]) begin
            convert(beyond[i]);
            planned++;
        end

        // power-down in the middle of the decisions
        vin = (700 - 512 + 0.5) * vlsb;
        @(negedge track);
        #(5.6 * period);
        power_down(2 * Cycles);
        first_code_after_power_down((300 - 512 + 0.5) * vlsb, "a power-down mid-conversion");
        planned++;

        // reset in the middle of the decisions
        vin = (800 - 512 + 0.5) * vlsb;
        @(negedge track);
        #(7.2 * period);
        rst_n = 1'b0;
        pending = 1'b0;
        #1 in_reset = 1'b1;
        #(3 * period);
        in_reset = 1'b0;
        rst_n = 1'b1;
        convert((200 - 512 + 0.5) * vlsb);
        convert((900 - 512 + 0.5) * vlsb);
        planned += 2;

        // a last conversion, then two more periods in which a late or extra DONE is seen
        convert((511 - 512 + 0.5) * vlsb);
        planned++;
        #(2 * Cycles * period);

        // Conversions run on while the bench waits, so more codes than planned are checked.
        if (codes_checked < planned)
            fail($sformatf("%0d codes checked against %0d planned", codes_checked, planned));
        $display("logic bench: %0d codes checked, %0d clock cycles", codes_checked, clock_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
