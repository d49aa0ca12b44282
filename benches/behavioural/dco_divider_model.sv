`timescale 1ps/1fs

// Behavioural DCO and feedback divider for the settling run, fitted to the DCO and FDCC benches at
// the corner. With FINE_TABLE set, the DCO runs at the frequency the DCO bench measured at each code
// of fine_table.txt (lines of code and Hz, read from the run folder), and beyond the table's ends it
// goes on with K_DCO from the nearer end. Without it the frequency is linear in FINE about FINE_CENTRE.
// K_DCO keeps its sign, so a DCO that slows as FINE rises has a negative K_DCO. The divider leaves
// reset on the first CK rising edge, holds FB low for I_SPLIT cycles and high for K_SPLIT, and moves
// FB the FDCC's own CK-to-FB delays after the launching edge.
module dco_divider_model #(
    parameter real F_CENTRE = 5.0e9,
    parameter real KDCO = -1.0e6,
    parameter int FINE_CENTRE = 256,
    parameter int FINE_TABLE = 0,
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
    real measured [0:511];
    integer lowest = 512;
    integer highest = -1;

    // Measured codes
    // The table must hold a run of whole codes with no gap, so a garbled or partial file stops the run.
    initial if (FINE_TABLE) begin : read_table
        integer file, code, fields, expected;
        real value;
        file = $fopen("fine_table.txt", "r");
        if (file == 0)
            $fatal(1, "behavioural DCO: no fine_table.txt in the run folder");
        fields = $fscanf(file, "%d %f\n", code, value);
        while (fields == 2) begin
            if (code < 0 || code > 511 || value <= 0.0 || (highest >= 0 && code != highest + 1))
                $fatal(1, "behavioural DCO: fine_table.txt line for code %0d is out of order or range", code);
            measured[code] = value;
            if (code < lowest)
                lowest = code;
            highest = code;
            fields = $fscanf(file, "%d %f\n", code, value);
        end
        if (!$feof(file) || highest < 0)
            $fatal(1, "behavioural DCO: fine_table.txt is garbled after code %0d", highest);
        $fclose(file);
    end

    function automatic real dco_frequency(input integer code);
        if (!FINE_TABLE)
            return F_CENTRE + KDCO * (code - FINE_CENTRE);
        if (code < lowest)
            return measured[lowest] + KDCO * (code - lowest);
        if (code > highest)
            return measured[highest] + KDCO * (code - highest);
        return measured[code];
    endfunction

    initial begin
        fb = 1'b0;
        ck = 1'b0;
        #(CK_FIRST);
        forever begin
            frequency = dco_frequency(fine);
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
