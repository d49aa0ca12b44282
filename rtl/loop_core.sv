`timescale 1ps/1fs

// Loop filter and lock detector behind one input and one output vector, for cosimulation
// in ngspice with d_cosim, which connects a Verilog module by port order. The Icarus shim
// of d_cosim packs each port into one 32-bit word and garbles a wider one, so under d_cosim
// this module sits inside a top whose ports are 32 bits or fewer, such as loop_core_cosim.

module loop_core #(
    parameter logic [11:0] G = 12'd2048,
    parameter logic [7:0] ALPHA = gains::ALPHA,
    parameter logic [7:0] BETA = gains::BETA,
    parameter logic [2:0] ALPHA_SHIFT = gains::ALPHA_SHIFT,
    parameter logic [2:0] BETA_SHIFT = gains::BETA_SHIFT,
    parameter logic [8:0] FINE_PRESET = 9'd256,
    parameter int SET_POINT = 24,
    parameter logic [7:0] LOCK_COUNT = 8'd64,
    parameter int LOCK_TOL = 4,
    parameter logic [5:0] HALF_PERIOD = 6'd14
) (
    input  wire [49:0] in,
    output wire [18:0] out
);

    wire [47:0] q = in[47:0];
    wire ref_clk = in[48];
    wire reset_request_n = in[49];

    logic [1:0] reset_sync;
    wire rst_n = reset_sync[1];

    logic [5:0] position;
    logic signed [6:0] sample_error;
    logic signed [6:0] half_error;
    logic signed [6:0] error;
    logic [8:0] fine;
    logic sat_high, sat_low, locked;
    logic [7:0] alpha, beta;

    // Reset synchroniser
    always_ff @(posedge ref_clk or negedge reset_request_n)
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Acquisition gear until lock
    assign alpha = locked ? ALPHA : gains::geared(ALPHA, ALPHA_SHIFT);
    assign beta = locked ? BETA : gains::geared(BETA, BETA_SHIFT);

    loop_filter #(
        .SET_POINT(SET_POINT),
        .FINE_PRESET(FINE_PRESET)
    ) filter (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .q(q),
        .gain(G),
        .alpha(alpha),
        .beta(beta),
        .preset(FINE_PRESET),
        .load(1'b0),
        .hold(1'b0),
        .position(position),
        .sample_error(sample_error),
        .half_error(half_error),
        .error(error),
        .fine(fine),
        .sat_high(sat_high),
        .sat_low(sat_low)
    );

    lock_detect #(
        .LOCK_TOL(LOCK_TOL)
    ) detector (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clear(1'b0),
        .position(position),
        .sample_error(sample_error),
        .half_error(half_error),
        .fine(fine),
        .lock_count(LOCK_COUNT),
        .half_period(HALF_PERIOD),
        .locked(locked),
        .loss_cause()
    );

    assign out = {locked, sat_high, sat_low, error, fine};

endmodule
