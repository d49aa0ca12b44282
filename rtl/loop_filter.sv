`timescale 1ps/1fs

// Proportional-integral loop filter in the REF domain. We capture the TDC thermometer on
// the REF falling edge and, on the next rising edge, count its ones, scale the error about
// SET_POINT by the stored gain and update FINE. A TDC sample taken at REF rising edge n
// therefore sets FINE at rising edge n+1. FINE uses the integrator as it stood before the
// current sample, which makes the first step after a load purely proportional.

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
    output logic signed [6:0]  error,
    output logic [8:0]         fine,
    output logic               sat_high,
    output logic               sat_low
);

    localparam logic signed [6:0] SET = 7'(SET_POINT);
    localparam logic signed [33:0] HALF_CODE = 34'sd1 <<< 19;

    logic [47:0] q_sample;
    logic [8:0] base;
    logic signed [19:0] normalised;
    logic signed [28:0] proportional;
    logic signed [28:0] step;
    logic signed [33:0] total;
    logic signed [13:0] offset;
    logic signed [14:0] fine_raw;
    logic clip_high, clip_low, windup;

    // We keep 20 fractional bits in the integrator to let beta = 1/4096 move it with a
    // one-code error at the smallest gain. Anti-windup keeps it within about +-1330 codes,
    // well inside the 11 integer bits, and the sum needs no saturation of its own.
    logic signed [31:0] integral;

    // Thermometer capture
    // Q settles just after the REF rising edge, so it is registered half a cycle later.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            q_sample <= '0;
        else
            q_sample <= q;

    // Ones count
    always_comb begin
        position = '0;
        for (int i = 0; i < 48; i++)
            position = position + 6'(q_sample[i]);
    end

    assign sample_error = $signed({1'b0, position}) - SET;

    // Gain normalisation, Q11.8
    assign normalised = sample_error * $signed({1'b0, gain});

    // PI terms, Q.16 and Q.20
    assign proportional = normalised * $signed({1'b0, alpha});
    assign step = normalised * $signed({1'b0, beta});

    // Round half up and saturate
    assign total = (34'(proportional) <<< 4) + 34'(integral) + HALF_CODE;
    assign offset = 14'(total >>> 20);
    assign fine_raw = $signed({6'b0, base}) + 15'(offset);
    assign clip_high = fine_raw > 15'sd511;
    assign clip_low = fine_raw < 15'sd0;
    assign windup = (clip_high && step > 0) || (clip_low && step < 0);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            error <= '0;
            base <= FINE_PRESET;
            fine <= FINE_PRESET;
            integral <= '0;
            sat_high <= 1'b0;
            sat_low <= 1'b0;
        end else begin
            error <= sample_error;

            if (load) begin
                base <= preset;
                fine <= preset;
                integral <= '0;
                sat_high <= 1'b0;
                sat_low <= 1'b0;
            end else if (!hold) begin
                fine <= clip_high ? 9'd511 : clip_low ? 9'd0 : fine_raw[8:0];
                sat_high <= clip_high;
                sat_low <= clip_low;
                if (!windup)
                    integral <= integral + 32'(step);
            end
        end

endmodule
