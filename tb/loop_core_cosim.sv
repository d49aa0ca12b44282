`timescale 1ps/1fs

// d_cosim top for loop_core. The input {rst_n, ref, q[47:0]} is split at bit 24 so that
// no port is wider than 32 bits, and the node list on the instance is unchanged.

module loop_core_cosim #(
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
    input  wire [25:0] in_upper,
    input  wire [23:0] in_lower,
    output wire [18:0] out
);

    loop_core #(
        .G(G),
        .ALPHA(ALPHA),
        .BETA(BETA),
        .ALPHA_SHIFT(ALPHA_SHIFT),
        .BETA_SHIFT(BETA_SHIFT),
        .FINE_PRESET(FINE_PRESET),
        .SET_POINT(SET_POINT),
        .LOCK_COUNT(LOCK_COUNT),
        .LOCK_TOL(LOCK_TOL),
        .HALF_PERIOD(HALF_PERIOD)
    ) core (
        .in({in_upper, in_lower}),
        .out(out)
    );

endmodule
