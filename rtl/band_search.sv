`timescale 1ps/1fs

// Binary search of BAND at mid FINE against a target count, the highest band still at or below
// it being kept bit by bit. The last accepted trial is then the band below the target and the
// last rejected trial the band above it, so both neighbours are usually counted already, and we
// keep the nearer. Only when no trial was accepted is band 0 counted as well.

module band_search #(
    parameter int SETTLE = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [6:0]  target,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [4:0]  band,
    output logic        done,
    output logic        out_of_range
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, BOTTOM, FINISHED} step_t;

    step_t step;
    logic [4:0] result;
    logic [4:0] trial_bit;
    logic [3:0] timer;
    logic [11:0] below_count;
    logic [11:0] above_count;
    logic have_below;
    logic [11:0] wide_target;
    logic at_or_below;
    logic below_nearer;

    assign wide_target = {5'b0, target};
    assign at_or_below = count <= wide_target;
    assign below_nearer = wide_target - below_count <= above_count - wide_target;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            result <= '0;
            trial_bit <= '0;
            band <= 5'b10000;
            timer <= '0;
            below_count <= '0;
            above_count <= '0;
            have_below <= 1'b0;
            count_start <= 1'b0;
            done <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            count_start <= 1'b0;

            if (!enable) begin
                step <= IDLE;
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
                        step <= SETTLING;
                    end

                    SETTLING: begin
                        timer <= timer + 4'd1;
                        if (timer == 4'(SETTLE - 1)) begin
                            count_start <= 1'b1;
                            if (trial_bit == '0)
                                step <= BOTTOM;
                            else
                                step <= COUNTING;
                        end
                    end

                    // Successive approximation
                    COUNTING:
                        if (count_done) begin
                            if (at_or_below) begin
                                result <= band;
                                below_count <= count;
                                have_below <= 1'b1;
                            end else begin
                                above_count <= count;
                            end
                            timer <= '0;
                            if (trial_bit == 5'b00001) begin
                                trial_bit <= '0;
                                if (!at_or_below && !have_below) begin
                                    band <= '0;
                                    step <= SETTLING;
                                end else begin
                                    step <= FINISHED;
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
                            below_count <= count;
                            have_below <= 1'b1;
                            result <= '0;
                            if (!at_or_below)
                                out_of_range <= 1'b1;
                            else
                                step <= FINISHED;
                        end

                    // Nearer of the two neighbours
                    FINISHED:
                        if (!done && !out_of_range) begin
                            if (result == 5'd31) begin
                                band <= result;
                                if (below_count < wide_target)
                                    out_of_range <= 1'b1;
                                else
                                    done <= 1'b1;
                            end else begin
                                band <= below_nearer ? result : result + 5'd1;
                                done <= 1'b1;
                            end
                        end

                    default:
                        step <= IDLE;
                endcase
            end
        end

endmodule
