// Track-and-hold with the sampled error of its block run
`timescale 1ns/1ps

module track_hold_model (
    input  logic track,
    input  real  vin,
    input  real  vin_slope,
    output real  held
);

    real offset, gain_error, cubic, delay, delay_square;

    initial begin
        offset       = model_parameters::lookup("track_offset");
        gain_error   = model_parameters::lookup("track_gain_error");
        cubic        = model_parameters::lookup("track_cubic");
        delay        = model_parameters::lookup("track_delay");
        delay_square = model_parameters::lookup("track_delay_square");
        held = 0.0;
    end

    // The gate's on-resistance depends on the input, so the sampling instant
    // lags by a delay that grows with vin squared.
    always @(negedge track)
        held = offset + (1.0 + gain_error) * vin + cubic * vin ** 3
               - (delay + delay_square * vin ** 2) * vin_slope;

endmodule
