`timescale 1ps/1fs

// Loop filter gains: the tracking pair, and the acquisition gear used until lock

package gains;

    localparam logic [7:0] ALPHA = 8'd36;
    localparam logic [7:0] BETA = 8'd10;
    localparam logic [1:0] ALPHA_SHIFT = 2'd1;
    localparam logic [1:0] BETA_SHIFT = 2'd3;

    // Gain shifted up by the gear, held at 255 where it would overflow
    function automatic logic [7:0] geared(input logic [7:0] gain, input logic [1:0] shift);
        logic [10:0] wide;
        wide = {3'b0, gain} << shift;
        return wide > 11'd255 ? 8'd255 : wide[7:0];
    endfunction

endpackage
