`timescale 1ps/1fs

// FDCC trim: ICHG against I_COUNT and IDIS against K_COUNT, both searched at once. After every
// code change we wait for three FB rising edges, so that two whole FB periods ran on the new
// codes, and accept a reading of the synchronised counts once two successive samples agree.
// The centred codes are read once more and must count i and k, or the whole trim is retried.

module fdcc_trim #(
    parameter int EDGES_NEEDED = 3,
    parameter int HOLDOFF = 3,
    parameter int FB_TIMEOUT = 64,
    parameter int DISAGREE_LIMIT = 8,
    parameter int RETRY_LIMIT = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [3:0]  i_target,
    input  logic [3:0]  k_target,
    input  logic [3:0]  i_count,
    input  logic [3:0]  k_count,
    input  logic [3:0]  fb_edges,
    output logic [12:0] ichg,
    output logic [12:0] idis,
    output logic        done,
    output logic        no_fb,
    output logic        no_window,
    output logic        out_of_retries
);

    typedef enum logic [2:0] {IDLE, CLEARING, WAITING, FINISHED, FAILED} step_t;

    step_t step;
    logic clear;
    logic reading_valid;
    logic verifying;
    logic [3:0] i_sync [2];
    logic [3:0] k_sync [2];
    logic [7:0] sample;
    logic [7:0] held;
    logic [25:0] codes_before;
    logic [6:0] timer;
    logic [3:0] seen;
    logic [3:0] disagreements;
    logic [1:0] attempts;

    logic charge_finished, charge_missing, charge_broken;
    logic discharge_finished, discharge_missing, discharge_broken;
    logic changed, settled, agreed, retry;
    logic [4:0] seen_next;

    trim_search charge (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clear(clear),
        .target(i_target),
        .reading_valid(reading_valid),
        .reading(held[7:4]),
        .code(ichg),
        .finished(charge_finished),
        .missing(charge_missing),
        .broken(charge_broken)
    );

    trim_search discharge (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clear(clear),
        .target(k_target),
        .reading_valid(reading_valid),
        .reading(held[3:0]),
        .code(idis),
        .finished(discharge_finished),
        .missing(discharge_missing),
        .broken(discharge_broken)
    );

    // Edges are counted only after the holdoff, because the monitor reports an FB edge three or
    // four REF cycles after it happened and it may have come before the code change.
    assign changed = {ichg, idis} != codes_before;
    assign seen_next = 5'(seen) + 5'(fb_edges);
    assign settled = !changed && timer >= 7'(HOLDOFF) && seen_next >= 5'(EDGES_NEEDED);
    assign sample = {i_sync[1], k_sync[1]};
    assign agreed = settled && sample == held;

    // A reading out of order, a window with no code in it, or centred codes that miss the targets
    assign retry = charge_broken || discharge_broken || (verifying && agreed && sample != {i_target, k_target});

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            i_sync[0] <= '0;
            i_sync[1] <= '0;
            k_sync[0] <= '0;
            k_sync[1] <= '0;
        end else begin
            i_sync[0] <= i_count;
            i_sync[1] <= i_sync[0];
            k_sync[0] <= k_count;
            k_sync[1] <= k_sync[0];
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            clear <= 1'b0;
            reading_valid <= 1'b0;
            verifying <= 1'b0;
            held <= '0;
            codes_before <= '0;
            timer <= '0;
            seen <= '0;
            disagreements <= '0;
            attempts <= '0;
            done <= 1'b0;
            no_fb <= 1'b0;
            no_window <= 1'b0;
            out_of_retries <= 1'b0;
        end else begin
            clear <= 1'b0;
            reading_valid <= 1'b0;
            codes_before <= {ichg, idis};

            // The searches keep their codes after the trim, until the next one starts
            if (!enable) begin
                step <= IDLE;
                attempts <= '0;
                done <= 1'b0;
                no_fb <= 1'b0;
                no_window <= 1'b0;
                out_of_retries <= 1'b0;
            end else begin
                case (step)
                    IDLE: begin
                        clear <= 1'b1;
                        step <= CLEARING;
                    end

                    CLEARING: begin
                        verifying <= 1'b0;
                        timer <= '0;
                        seen <= '0;
                        step <= WAITING;
                    end

                    // Search outcomes, then FB edges on stable codes and two agreeing samples
                    WAITING: begin
                        held <= sample;
                        if (charge_missing || discharge_missing) begin
                            no_window <= 1'b1;
                            step <= FAILED;
                        end else if (retry) begin
                            if (attempts == 2'(RETRY_LIMIT)) begin
                                out_of_retries <= 1'b1;
                                step <= FAILED;
                            end else begin
                                attempts <= attempts + 2'd1;
                                step <= IDLE;
                            end
                        end else begin
                            if (charge_finished && discharge_finished)
                                verifying <= 1'b1;
                            if (changed) begin
                                timer <= '0;
                                seen <= '0;
                                disagreements <= '0;
                            end else begin
                                if (timer != 7'h7f)
                                    timer <= timer + 7'd1;
                                if (timer >= 7'(HOLDOFF))
                                    seen <= seen_next[4] ? 4'hf : seen_next[3:0];
                                if (agreed) begin
                                    timer <= '0;
                                    seen <= '0;
                                    disagreements <= '0;
                                    if (verifying) begin
                                        done <= 1'b1;
                                        step <= FINISHED;
                                    end else begin
                                        reading_valid <= 1'b1;
                                    end
                                end else if (settled) begin
                                    disagreements <= disagreements + 4'd1;
                                    if (disagreements == 4'(DISAGREE_LIMIT - 1)) begin
                                        out_of_retries <= 1'b1;
                                        step <= FAILED;
                                    end
                                end else if (timer == 7'(FB_TIMEOUT - 1)) begin
                                    no_fb <= 1'b1;
                                    step <= FAILED;
                                end
                            end
                        end
                    end

                    default:
                        ;
                endcase
            end
        end

endmodule
