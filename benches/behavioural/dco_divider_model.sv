`timescale 1ps/1fs

// Behavioural DCO and feedback divider for the settling run, fitted to the transistor benches at
// the corner. The DCO frequency is linear in FINE about the preset. FB rises one resynchroniser
// delay after every N-th DCO rising edge and stays high for K_SPLIT DCO cycles, as the FDCC's does.
module dco_divider_model #(
    parameter real F_PRESET = 5.0e9,
    parameter real KDCO = 1.0e6,
    parameter int FINE_PRESET = 256,
    parameter int N = 20,
    parameter int K_SPLIT = 10,
    parameter real FB_FIRST = 1000.0,
    parameter real T_DELAY = 15.0
) (
    input  wire [8:0] fine,
    output logic      fb,
    output logic      ck
);

    integer cycle = 0;
    real frequency;

    initial begin
        fb = 1'b0;
        ck = 1'b0;
        #(FB_FIRST - T_DELAY);
        forever begin
            frequency = F_PRESET - KDCO * ($itor(fine) - FINE_PRESET);
            ck = 1'b1;
            if (cycle % N == 0)
                fb <= #(T_DELAY) 1'b1;
            else if (cycle % N == N - K_SPLIT)
                fb <= #(T_DELAY) 1'b0;
            cycle = cycle + 1;
            #(0.5e12 / frequency);
            ck = 1'b0;
            #(0.5e12 / frequency);
        end
    end

endmodule
