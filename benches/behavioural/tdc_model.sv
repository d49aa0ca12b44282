`timescale 1ps/1fs

// Behavioural TDC for the all-behavioural loop: the age of the last FB rising edge at the
// REF rising edge, in stages of t_inv after the input latency, as a 48-bit thermometer.
module tdc_model #(
    parameter real T_INV = 7.5,
    parameter real LATENCY = 10.0
) (
    input  wire        fb,
    input  wire        ref_clk,
    output logic [47:0] q
);

    realtime fb_rise = -1.0e9;
    integer stages;

    always @(posedge fb)
        fb_rise = $realtime;

    always @(posedge ref_clk) begin
        stages = $rtoi(($realtime - fb_rise - LATENCY) / T_INV);
        if (stages < 0)
            stages = 0;
        if (stages > 48)
            stages = 48;
        for (int bit_index = 0; bit_index < 48; bit_index++)
            q[bit_index] <= (bit_index < stages);
    end

endmodule
