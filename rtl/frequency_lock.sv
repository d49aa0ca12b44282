`timescale 1ps/1fs

// Frequency lock and K_dco at divide by 4 over 128 REF cycles. We count at FINE 64 and 448,
// interpolate the code for the target count along that chord, then count once more at the code
// and correct it along the same slope. The chord's slope becomes K_dco at the FLL code through the
// factor T^2 / (c1 c2), exact for a period linear in FINE, and sets the TDCNORM offset.

module frequency_lock #(
    parameter int SETTLE = 4,
    parameter int K_MIN = 24
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [9:0]  target,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    input  logic        divide_done,
    input  logic        divide_overflow,
    input  logic [12:0] quotient,
    output logic        divide_start,
    output logic [31:0] numerator,
    output logic [27:0] denominator,
    output logic [3:0]  bits,
    output logic [8:0]  fine,
    output logic [8:0]  fll_code,
    output logic [13:0] k_count,
    output logic [6:0]  offset,
    output logic        done,
    output logic        failed
);

    localparam logic [8:0] FINE_LOW = 9'd64;
    localparam logic [8:0] FINE_HIGH = 9'd448;
    localparam logic [8:0] FINE_MIN = 9'd32;
    localparam logic [8:0] FINE_MAX = 9'd479;
    localparam logic signed [12:0] SLOPE_MIN = 13'(K_MIN);

    // 21 MHz in units of 7.8125 MHz / 384 codes / 4, rounded up, so that the offset stays at 20 MHz
    // or more with K_dco up to 5 % high
    localparam int OFFSET_NUMERATOR = 4129;

    typedef enum logic [3:0] {IDLE, SETTLING, COUNT_LOW, COUNT_HIGH, FIRST_GUESS, COUNT_GUESS,
                              CORRECTION, CURVATURE, OFFSET, FINISHED, FAILED} step_t;

    step_t step;
    step_t after_settle;
    logic [3:0] timer;
    logic [11:0] low_count;
    logic [11:0] high_count;
    logic [11:0] chord;
    logic [11:0] latest;

    logic signed [12:0] slope;
    logic signed [12:0] miss;
    logic [11:0] miss_magnitude;
    logic signed [13:0] moved;
    logic [8:0] clamped;
    logic [19:0] target_squared;
    logic [23:0] count_product;
    logic [24:0] bent;

    // Slope and miss of the latest count
    assign slope = $signed({1'b0, low_count}) - $signed({1'b0, count});
    assign miss = $signed({1'b0, latest}) - $signed({3'b0, target});
    assign miss_magnitude = miss[12] ? 12'(-miss) : 12'(miss);

    // Faster than the target means FINE must rise
    assign moved = miss[12] ? $signed({5'b0, fine}) - $signed({1'b0, quotient})
                            : $signed({5'b0, fine}) + $signed({1'b0, quotient});
    assign clamped = moved < 0 ? 9'd0 : moved > 14'sd511 ? 9'd511 : moved[8:0];

    // Local K_dco from the chord, Q12.2, with the factor in Q1.12
    assign target_squared = target * target;
    assign count_product = low_count * high_count;
    assign bent = chord * quotient + 25'd512;

    // Round to nearest: (2a + b) / 2b, a ceiling: (a + b - 1) / b
    always_comb begin
        numerator = 32'({miss_magnitude, 9'b0}) + 32'({miss_magnitude, 8'b0}) + 32'(chord);
        denominator = 28'({chord, 1'b0});
        bits = 4'd11;
        if (step == CURVATURE) begin
            numerator = 32'({target_squared, 13'b0}) + 32'(count_product);
            denominator = 28'({count_product, 1'b0});
            bits = 4'd13;
        end else if (step == OFFSET) begin
            numerator = 32'(OFFSET_NUMERATOR) + 32'(k_count) - 32'd1;
            denominator = 28'(k_count);
            bits = 4'd7;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            after_settle <= IDLE;
            timer <= '0;
            fine <= FINE_LOW;
            fll_code <= '0;
            k_count <= '0;
            chord <= '0;
            low_count <= '0;
            high_count <= '0;
            latest <= '0;
            offset <= '0;
            count_start <= 1'b0;
            divide_start <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            count_start <= 1'b0;
            divide_start <= 1'b0;

            if (!enable) begin
                step <= IDLE;
                done <= 1'b0;
                failed <= 1'b0;
            end else begin
                case (step)
                    IDLE: begin
                        fine <= FINE_LOW;
                        timer <= '0;
                        after_settle <= COUNT_LOW;
                        step <= SETTLING;
                    end

                    SETTLING: begin
                        timer <= timer + 4'd1;
                        if (timer == 4'(SETTLE - 1)) begin
                            count_start <= 1'b1;
                            step <= after_settle;
                        end
                    end

                    COUNT_LOW:
                        if (count_done) begin
                            low_count <= count;
                            latest <= count;
                            fine <= FINE_HIGH;
                            timer <= '0;
                            after_settle <= COUNT_HIGH;
                            step <= SETTLING;
                        end

                    // K_dco must be positive and large enough
                    COUNT_HIGH:
                        if (count_done) begin
                            high_count <= count;
                            chord <= slope[11:0];
                            fine <= FINE_LOW;
                            if (slope < SLOPE_MIN) begin
                                step <= FAILED;
                            end else begin
                                divide_start <= 1'b1;
                                step <= FIRST_GUESS;
                            end
                        end

                    // Interpolate from FINE 64, then count at the clamped code
                    FIRST_GUESS:
                        if (divide_done) begin
                            if (divide_overflow) begin
                                step <= FAILED;
                            end else begin
                                fine <= clamped;
                                timer <= '0;
                                after_settle <= COUNT_GUESS;
                                step <= SETTLING;
                            end
                        end

                    COUNT_GUESS:
                        if (count_done) begin
                            latest <= count;
                            divide_start <= 1'b1;
                            step <= CORRECTION;
                        end

                    CORRECTION:
                        if (divide_done) begin
                            if (divide_overflow || moved < $signed({5'b0, FINE_MIN}) || moved > $signed({5'b0, FINE_MAX})) begin
                                step <= FAILED;
                            end else begin
                                fll_code <= moved[8:0];
                                fine <= moved[8:0];
                                divide_start <= 1'b1;
                                step <= CURVATURE;
                            end
                        end

                    // A factor of 2 or more is no tuning curve of a DCO
                    CURVATURE:
                        if (divide_done) begin
                            if (divide_overflow) begin
                                step <= FAILED;
                            end else begin
                                k_count <= bent[23:10];
                                divide_start <= 1'b1;
                                step <= OFFSET;
                            end
                        end

                    OFFSET:
                        if (divide_done) begin
                            offset <= quotient[6:0];
                            done <= 1'b1;
                            step <= FINISHED;
                        end

                    FINISHED:
                        ;

                    FAILED:
                        failed <= 1'b1;

                    default:
                        step <= IDLE;
                endcase
            end
        end

endmodule
