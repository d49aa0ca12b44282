`timescale 1ps/1fs

// Loop filter gains: the tracking pair, and the acquisition gear used until lock

package gains;

    localparam logic [7:0] ALPHA = 8'd37;
    localparam logic [7:0] BETA = 8'd12;
    localparam logic [2:0] ALPHA_SHIFT = 3'd1;
    localparam logic [2:0] BETA_SHIFT = 3'd4;

    // Gain shifted up by the gear, held at 255 where it would overflow
    function automatic logic [7:0] geared(input logic [7:0] gain, input logic [2:0] shift);
        logic [14:0] wide;
        wide = {7'b0, gain} << shift;
        return wide > 15'd255 ? 8'd255 : wide[7:0];
    endfunction

endpackage
