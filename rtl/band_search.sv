`timescale 1ps/1fs

// Binary search of BAND at mid FINE against the target, counting at /8 over 32 REF cycles and
// keeping bit by bit the highest band still at or below the target. The last kept trial B is then
// within a count of the target and B + 1, always a rejected trial, lies above it. The choice
// between neighbours needs a finer count, so B is counted again at /4 over 128 cycles together
// with the neighbour on the target's side of it, and we keep the one nearer the target.

module band_search #(
    parameter int SETTLE = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  modulus,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic        long_count,
    output logic [4:0]  band,
    output logic        done,
    output logic        out_of_range
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, BOTTOM, ENDS, FINE_FIRST, FINE_SECOND, FINISHED} step_t;

    step_t step;
    step_t after_settle;
    logic [4:0] result;
    logic [4:0] trial_bit;
    logic [3:0] timer;
    logic [11:0] below_count;
    logic have_below;
    logic [11:0] coarse_target;
    logic [11:0] fine_target;
    logic at_or_below;
    logic [11:0] first_count;
    logic [11:0] first_distance;
    logic [11:0] second_distance;
    logic first_above;

    assign coarse_target = {5'b0, modulus, 2'b00};
    assign fine_target = {2'b0, modulus, 5'b0};
    assign at_or_below = count <= coarse_target;
    assign first_above = first_count > fine_target;
    assign first_distance = first_above ? first_count - fine_target : fine_target - first_count;
    assign second_distance = count > fine_target ? count - fine_target : fine_target - count;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            after_settle <= IDLE;
            result <= '0;
            trial_bit <= '0;
            band <= 5'b10000;
            timer <= '0;
            below_count <= '0;
            have_below <= 1'b0;
            first_count <= '0;
            count_start <= 1'b0;
            long_count <= 1'b0;
            done <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            count_start <= 1'b0;

            if (!enable) begin
                step <= IDLE;
                long_count <= 1'b0;
                done <= 1'b0;
                out_of_range <= 1'b0;
            end else begin
                case (step)
                    IDLE: begin
                        result <= '0;
                        trial_bit <= 5'b10000;
                        band <= 5'b10000;
                        have_below <= 1'b0;
                        timer <= '0;
                        after_settle <= COUNTING;
                        step <= SETTLING;
                    end

                    SETTLING: begin
                        timer <= timer + 4'd1;
                        if (timer == 4'(SETTLE - 1)) begin
                            count_start <= 1'b1;
                            step <= after_settle;
                        end
                    end

                    // Successive approximation
                    COUNTING:
                        if (count_done) begin
                            if (at_or_below) begin
                                result <= band;
                                below_count <= count;
                                have_below <= 1'b1;
                            end
                            timer <= '0;
                            if (trial_bit == 5'b00001) begin
                                trial_bit <= '0;
                                if (!at_or_below && !have_below) begin
                                    band <= '0;
                                    after_settle <= BOTTOM;
                                    step <= SETTLING;
                                end else begin
                                    step <= ENDS;
                                end
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                band <= (at_or_below ? band : result) | (trial_bit >> 1);
                                step <= SETTLING;
                            end
                        end

                    // Band 0 when every trial was too fast
                    BOTTOM:
                        if (count_done) begin
                            result <= '0;
                            if (!at_or_below) begin
                                out_of_range <= 1'b1;
                                step <= FINISHED;
                            end else begin
                                below_count <= count;
                                step <= ENDS;
                            end
                        end

                    // Band 31 counting under the target leaves no band above it. Otherwise the
                    // fine counts follow, with the prescaler at /4 from here on.
                    ENDS:
                        if (result == 5'd31 && below_count < coarse_target) begin
                            band <= result;
                            out_of_range <= 1'b1;
                            step <= FINISHED;
                        end else begin
                            band <= result;
                            long_count <= 1'b1;
                            timer <= '0;
                            after_settle <= FINE_FIRST;
                            step <= SETTLING;
                        end

                    // The neighbour lies on the target's side of B, if there is one
                    FINE_FIRST:
                        if (count_done) begin
                            first_count <= count;
                            timer <= '0;
                            if (count > fine_target ? result == 5'd0 : result == 5'd31) begin
                                done <= 1'b1;
                                step <= FINISHED;
                            end else begin
                                band <= count > fine_target ? result - 5'd1 : result + 5'd1;
                                after_settle <= FINE_SECOND;
                                step <= SETTLING;
                            end
                        end

                    // A tie keeps the lower band
                    FINE_SECOND:
                        if (count_done) begin
                            if (first_above ? first_distance < second_distance : first_distance <= second_distance)
                                band <= result;
                            done <= 1'b1;
                            step <= FINISHED;
                        end

                    FINISHED:
                        ;

                    default:
                        step <= IDLE;
                endcase
            end
        end

endmodule
