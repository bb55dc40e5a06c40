// Charge-sharing DAC: eq. 2 of "Analysis of the Effect of Comparator Offset on
// the ENOB of Charge-Sharing SAR ADCs", divided through by the hold capacitance
`timescale 1ns/1ps

module cs_dac_model (
    input  real        held,
    input  logic [8:0] connect,
    input  logic [8:0] pol,
    output real        vpn
);

    real capacitance [0:8];
    real charge [0:8];

    initial begin
        for (int k = 0; k <= 8; k++) begin
            capacitance[k] = model_parameters::indexed("dac_capacitance", k);
            charge[k]      = model_parameters::indexed("dac_charge", k);
        end
    end

    // V_PN = (v_held - sum s_k q_k) / (1 + sum c_k) over the shared capacitors
    always @(held or connect or pol) begin
        real shared_charge, total_capacitance;
        shared_charge = held;
        total_capacitance = 1.0;
        for (int k = 0; k <= 8; k++) begin
            if (connect[k]) begin
                shared_charge -= (pol[k] ? 1.0 : -1.0) * charge[k];
                total_capacitance += capacitance[k];
            end
        end
        vpn = shared_charge / total_capacitance;
    end

endmodule
