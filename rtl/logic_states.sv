`timescale 1ps/1fs

// Sequencer states, as the state output and the status register show them

package logic_states;

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] FLL = 4'd3;
    localparam logic [3:0] TDCNORM = 4'd4;
    localparam logic [3:0] TRIM = 4'd5;
    localparam logic [3:0] ALIGN = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] LOCKED = 4'd8;
    localparam logic [3:0] FAIL = 4'd15;

endpackage
