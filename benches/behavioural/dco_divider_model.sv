`timescale 1ps/1fs

// Behavioural DCO and feedback divider for the settling run, fitted to the DCO and FDCC benches at
// the corner. The DCO frequency is linear in FINE about the code the DCO bench measured, with K_DCO
// in Hz a code and its sign kept, so a DCO that slows as FINE rises has a negative K_DCO. The divider
// leaves reset on the first CK rising edge, holds FB low for I_SPLIT cycles and high for K_SPLIT, and
// moves FB the FDCC's own CK-to-FB delays after the launching edge.
module dco_divider_model #(
    parameter real F_CENTRE = 5.0e9,
    parameter real KDCO = -1.0e6,
    parameter int FINE_CENTRE = 256,
    parameter int I_SPLIT = 10,
    parameter int K_SPLIT = 10,
    parameter real CK_FIRST = 1000.0,
    parameter real T_RISE = 30.0,
    parameter real T_FALL = 30.0
) (
    input  wire [8:0] fine,
    output logic      fb,
    output logic      ck
);

    localparam int N = I_SPLIT + K_SPLIT;

    integer cycle = 0;
    real frequency;

    initial begin
        fb = 1'b0;
        ck = 1'b0;
        #(CK_FIRST);
        forever begin
            frequency = F_CENTRE + KDCO * ($itor(fine) - FINE_CENTRE);
            if (frequency <= 0.0)
                $fatal(1, "behavioural DCO frequency %g Hz at FINE %0d", frequency, fine);
            ck = 1'b1;
            if (cycle % N == I_SPLIT)
                fb <= #(T_RISE) 1'b1;
            else if (cycle % N == 0 && cycle > 0)
                fb <= #(T_FALL) 1'b0;
            cycle = cycle + 1;
            #(0.5e12 / frequency);
            ck = 1'b0;
            #(0.5e12 / frequency);
        end
    end

endmodule
