`timescale 1ps/1fs

// TDC normalisation from 64 snapshots of CKL. FINE sits at least 20 MHz off the FLL code so that
// the sampling phase walks through several DCO periods, and we sum the whole high and low runs of
// every word. The mean high and low runs give the period P = T_dco / t_inv in stages, and with
// the K_dco count c over 384 codes the loop gain G = 32 * 384 / (P * c) in FINE codes a TDC code.

module tdc_norm #(
    parameter int SETTLE = 4,
    parameter int SNAPSHOTS = 64,
    parameter int RUNS_MIN = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [47:0] word,
    input  logic [8:0]  fll_code,
    input  logic [6:0]  offset,
    input  logic [13:0] k_count,
    input  logic        divide_done,
    input  logic        divide_overflow,
    input  logic [12:0] quotient,
    output logic        divide_start,
    output logic [31:0] numerator,
    output logic [27:0] denominator,
    output logic [3:0]  bits,
    output logic [8:0]  fine,
    output logic [12:0] period,
    output logic [11:0] gain,
    output logic [5:0]  half_period,
    output logic        done,
    output logic        failed
);

    typedef enum logic [3:0] {IDLE, SETTLING, SAMPLING, CHECKING, MEAN_HIGH, MEAN_LOW, GAIN, FINISHED, FAILED} step_t;

    step_t step;
    logic [6:0] timer;
    logic [11:0] high_sum;
    logic [11:0] low_sum;
    logic [10:0] high_count;
    logic [10:0] low_count;
    logic [11:0] mean_high;

    logic [47:0] word_held;
    logic [5:0] high_length, low_length;
    logic [4:0] high_runs, low_runs;
    logic [26:0] product;

    run_length runs (
        .word(word_held),
        .high_length(high_length),
        .low_length(low_length),
        .high_runs(high_runs),
        .low_runs(low_runs)
    );

    assign product = period * k_count;

    // Round to nearest: (2a + b) / 2b. G is 3 * 2^28 / (P c) with P in Q7.6 and c in Q12.2.
    always_comb begin
        numerator = 32'({high_sum, 7'b0}) + 32'(high_count);
        denominator = 28'({high_count, 1'b0});
        bits = 4'd12;
        if (step == MEAN_LOW) begin
            numerator = 32'({low_sum, 7'b0}) + 32'(low_count);
            denominator = 28'({low_count, 1'b0});
        end else if (step == GAIN) begin
            numerator = 32'd3 * (32'd1 << 29) + 32'(product);
            denominator = {product, 1'b0};
        end
    end

    // The word arrives half a cycle before the REF edge, so it is registered again on that edge and
    // its runs are found and summed in the next full cycle.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            word_held <= '0;
        else
            word_held <= word;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            timer <= '0;
            fine <= '0;
            high_sum <= '0;
            low_sum <= '0;
            high_count <= '0;
            low_count <= '0;
            mean_high <= '0;
            period <= '0;
            gain <= '0;
            half_period <= '0;
            divide_start <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            divide_start <= 1'b0;

            if (!enable) begin
                step <= IDLE;
                done <= 1'b0;
                failed <= 1'b0;
            end else begin
                case (step)
                    // Step away from the nearer rail
                    IDLE: begin
                        fine <= fll_code < 9'd256 ? fll_code + 9'(offset) : fll_code - 9'(offset);
                        high_sum <= '0;
                        low_sum <= '0;
                        high_count <= '0;
                        low_count <= '0;
                        timer <= '0;
                        step <= SETTLING;
                    end

                    SETTLING: begin
                        timer <= timer + 7'd1;
                        if (timer == 7'(SETTLE - 1)) begin
                            timer <= '0;
                            step <= SAMPLING;
                        end
                    end

                    SAMPLING: begin
                        high_sum <= high_sum + 12'(high_length);
                        low_sum <= low_sum + 12'(low_length);
                        high_count <= high_count + 11'(high_runs);
                        low_count <= low_count + 11'(low_runs);
                        timer <= timer + 7'd1;
                        if (timer == 7'(SNAPSHOTS - 1))
                            step <= CHECKING;
                    end

                    CHECKING:
                        if (high_count < 11'(RUNS_MIN) || low_count < 11'(RUNS_MIN)) begin
                            step <= FAILED;
                        end else begin
                            divide_start <= 1'b1;
                            step <= MEAN_HIGH;
                        end

                    MEAN_HIGH:
                        if (divide_done) begin
                            mean_high <= quotient[11:0];
                            divide_start <= 1'b1;
                            step <= MEAN_LOW;
                        end

                    MEAN_LOW:
                        if (divide_done) begin
                            period <= {1'b0, mean_high} + {1'b0, quotient[11:0]};
                            divide_start <= 1'b1;
                            step <= GAIN;
                        end

                    // G must fit Q4.8
                    GAIN:
                        if (divide_done) begin
                            half_period <= period[12:7] == 6'd0 ? 6'd1 : period[12:7];
                            if (divide_overflow || quotient == '0) begin
                                step <= FAILED;
                            end else begin
                                gain <= quotient[11:0];
                                done <= 1'b1;
                                step <= FINISHED;
                            end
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
