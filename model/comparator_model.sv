// StrongARM comparator: trimmed offset, noise estimated from .noise, and a
// decision delay that grows as the overdrive falls
`timescale 1ns/1ps

module comparator_model (
    input  logic       clkc,
    input  real        vpn,
    input  logic [5:0] trim,
    output logic       comp
);

    real offset_at_zero, noise, delay_at_1mv, regeneration, half_period_ns;
    real trim_step [0:5];
    integer seed;

    initial begin
        offset_at_zero = model_parameters::lookup("comparator_offset");
        for (int b = 0; b <= 5; b++)
            trim_step[b] = model_parameters::indexed("comparator_trim_step", b);
        noise          = model_parameters::lookup("comparator_noise");
        delay_at_1mv   = model_parameters::lookup("comparator_delay");
        regeneration   = model_parameters::lookup("comparator_regeneration");
        half_period_ns = 1e9 / (2.0 * 16.0 * model_parameters::lookup("sample_rate"));
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        comp = 1'b0;
    end

    function automatic real offset(input logic [5:0] code);
        real total;
        total = offset_at_zero;
        for (int b = 0; b <= 5; b++)
            if (code[b])
                total += trim_step[b];
        return total;
    endfunction

    // Box-Muller on the seeded generator, so runs repeat
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    always @(posedge clkc) begin
        real overdrive, delay_ns;
        logic decision;
        overdrive = vpn - offset(trim) + noise * gaussian();
        decision = overdrive > 0.0;
        if (overdrive == 0.0)
            delay_ns = 1e30;
        else
            delay_ns = 1e9 * (delay_at_1mv + regeneration * $ln(1e-3 / (overdrive < 0.0 ? -overdrive : overdrive)));
        if (delay_ns < 0.0)
            delay_ns = 0.0;

        // A latch still undecided when the logic samples it at the falling
        // clock edge resolves either way.
        if (delay_ns >= half_period_ns)
            comp <= $random(seed) & 1;
        else
            comp <= #(delay_ns) decision;
    end

endmodule
