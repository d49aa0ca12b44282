`timescale 1ps/1fs

// Proportional-integral loop filter in the REF domain, with its set point on the edge between codes
// SET_POINT and SET_POINT + 1 and its error in half codes, e = 2p - 2 SET_POINT - 1 for a ones count p.
// We count the ones as the TDC word settles and register the count on the REF falling edge. On the
// next rising edge FINE takes the proportional term of that sample, the integrator through the sample
// before it and an LFSR dither of up to one code, floored, with everything but the proportional
// product prepared from registers a cycle ahead.

module loop_filter #(
    parameter int SET_POINT = 24,
    parameter logic [8:0] FINE_PRESET = 9'd256
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic [47:0]        q,
    input  logic [11:0]        gain,
    input  logic [7:0]         alpha,
    input  logic [7:0]         beta,
    input  logic [8:0]         preset,
    input  logic               load,
    input  logic               hold,
    output logic [5:0]         position,
    output logic signed [6:0]  sample_error,
    output logic signed [6:0]  half_error,
    output logic signed [6:0]  error,
    output logic [8:0]         fine,
    output logic               sat_high,
    output logic               sat_low
);

    localparam logic [7:0] CODE_EDGE = 8'(2 * SET_POINT + 1);
    localparam logic [15:0] LFSR_SEED = 16'hACE1;

    logic [5:0] ones;
    logic [19:0] kp, ki;
    logic [8:0] base;
    logic [15:0] lfsr, lfsr_next;
    logic signed [6:0] last_error;

    // Integrator in Q.21 FINE codes, +-2048 codes, and A, the integrator with base and the next
    // update's dither added in
    logic signed [32:0] integral;
    logic signed [33:0] accumulated;

    logic windup;
    logic signed [26:0] integral_step;
    logic signed [32:0] integral_next;
    logic [25:0] edge_product;
    logic signed [33:0] ready;
    logic [33:0] rows [6];
    logic signed [33:0] total;
    logic signed [12:0] code;
    logic clip_high, clip_low;

    // Ones count ahead of the falling-edge register
    always_comb begin
        ones = '0;
        for (int i = 0; i < 48; i++)
            ones = ones + 6'(q[i]);
    end

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            position <= '0;
        else
            position <= ones;

    assign sample_error = $signed({1'b0, position}) - 7'(SET_POINT);
    assign half_error = 7'({1'b0, position, 1'b0} - CODE_EDGE);

    // Dither, 8 steps of x^16 + x^14 + x^13 + x^11 + 1 a REF cycle
    function automatic logic [15:0] advanced(input logic [15:0] state);
        for (int i = 0; i < 8; i++)
            state = {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
        return state;
    endfunction

    assign lfsr_next = advanced(lfsr);

    // Full-cycle part: the integral step of the last sample, A, and the code edge's share of 16 e KP
    assign windup = (sat_high && last_error > 0) || (sat_low && last_error < 0);
    assign integral_step = windup ? 27'sd0 : last_error * $signed({1'b0, ki});
    assign integral_next = integral + 33'(integral_step);
    assign edge_product = kp * CODE_EDGE;
    assign ready = accumulated + 34'(integral_step) - $signed({4'b0, edge_product, 4'b0});

    // Half-cycle part: 32 p KP and one add, then the clamp. The product goes in as six partial
    // products of one sum with the rest, so that synthesis builds a single carry-save tree and one
    // carry-propagate adder. Written as p * KP, the multiplier got an adder of its own and the half
    // cycle failed at ss.
    always_comb
        for (int i = 0; i < 6; i++)
            rows[i] = position[i] ? 34'({kp, 5'b0}) << i : 34'd0;

    assign total = ready + $signed(rows[0]) + $signed(rows[1]) + $signed(rows[2]) + $signed(rows[3])
                   + $signed(rows[4]) + $signed(rows[5]);
    assign code = 13'(total >>> 21);
    assign clip_high = code > 13'sd511;
    assign clip_low = code < 13'sd0;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            kp <= '0;
            ki <= '0;
            lfsr <= LFSR_SEED;
            error <= '0;
            base <= FINE_PRESET;
            fine <= FINE_PRESET;
            integral <= '0;
            accumulated <= 34'({FINE_PRESET, 21'b0});
            last_error <= '0;
            sat_high <= 1'b0;
            sat_low <= 1'b0;
        end else begin
            kp <= gain * alpha;
            ki <= gain * beta;
            lfsr <= lfsr_next;
            error <= sample_error;

            // The first update after a load is undithered.
            if (load) begin
                base <= preset;
                fine <= preset;
                integral <= '0;
                accumulated <= 34'({preset, 21'b0});
                last_error <= '0;
                sat_high <= 1'b0;
                sat_low <= 1'b0;
            end else if (!hold) begin
                fine <= clip_high ? 9'd511 : clip_low ? 9'd0 : code[8:0];
                sat_high <= clip_high;
                sat_low <= clip_low;
                integral <= integral_next;
                accumulated <= 34'(integral_next) + 34'({base, lfsr_next[7:0], 13'b0});
                last_error <= half_error;
            end
        end

endmodule
