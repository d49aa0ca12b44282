`timescale 1ps/1fs

// Start-up sequencer. After reset it starts by itself and walks through the band search, the
// frequency lock, TDC normalisation and the FDCC trim, then brings FB onto the TDC set point and
// hands FINE to the loop filter. A timeout or a spent retry limit ends in FAIL with a cause, and a
// loss of lock gates the output at once and starts again from BAND, up to the re-acquisition limit.

module sequencer #(
    parameter int START_CYCLES = 32,
    parameter int FDCC_RESET_CYCLES = 2,
    parameter int FB_TIMEOUT = 64,
    parameter int ALIGN_TIMEOUT = 256,
    parameter int TRACK_TIMEOUT = 512,
    parameter int TRACK_RETRIES = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [3:0] reacquire_limit,
    input  logic       count_timeout,
    input  logic       band_done,
    input  logic       band_out_of_range,
    input  logic       fll_done,
    input  logic       fll_failed,
    input  logic       norm_done,
    input  logic       norm_failed,
    input  logic       trim_done,
    input  logic       trim_no_fb,
    input  logic       trim_no_window,
    input  logic       trim_out_of_retries,
    input  logic [3:0] fb_edges,
    input  logic       aligned,
    input  logic       detector_locked,
    output logic [3:0] state,
    output logic [3:0] cause,
    output logic [3:0] reacquisitions,
    output logic       fdcc_rst,
    output logic       load,
    output logic       out_en
);

    import logic_states::*;

    localparam logic [3:0] NO_PRESCALER = 4'd1;
    localparam logic [3:0] BAND_RANGE = 4'd2;
    localparam logic [3:0] FLL_GAIN = 4'd3;
    localparam logic [3:0] FEW_RUNS = 4'd4;
    localparam logic [3:0] NO_FB = 4'd5;
    localparam logic [3:0] NO_WINDOW = 4'd6;
    localparam logic [3:0] TRIM_RETRIES = 4'd7;
    localparam logic [3:0] NO_ALIGN = 4'd8;
    localparam logic [3:0] NO_LOCK = 4'd9;
    localparam logic [3:0] LOCK_LOST = 4'd10;

    logic [9:0] timer;
    logic fb_seen;
    logic [1:0] track_retries;
    logic seeking;
    logic running;

    // The DCO runs from START until FAIL
    assign running = state != RESET && state != START && state != FAIL;
    assign seeking = state == ALIGN && !fdcc_rst;
    assign load = seeking && aligned;
    assign out_en = state == LOCKED && detector_locked;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= RESET;
            cause <= '0;
            reacquisitions <= '0;
            timer <= '0;
            fb_seen <= 1'b0;
            track_retries <= '0;
            fdcc_rst <= 1'b1;
        end else begin
            timer <= timer + 10'd1;

            if (restart) begin
                state <= running ? BAND : START;
                cause <= '0;
                reacquisitions <= '0;
                track_retries <= '0;
                timer <= '0;
                fdcc_rst <= 1'b1;
            end else begin
                case (state)
                    RESET: begin
                        state <= START;
                        timer <= '0;
                    end

                    START:
                        if (timer == 10'(START_CYCLES - 1))
                            state <= BAND;

                    BAND:
                        if (count_timeout) begin
                            state <= FAIL;
                            cause <= NO_PRESCALER;
                        end else if (band_out_of_range) begin
                            state <= FAIL;
                            cause <= BAND_RANGE;
                        end else if (band_done) begin
                            state <= FLL;
                        end

                    FLL:
                        if (count_timeout) begin
                            state <= FAIL;
                            cause <= NO_PRESCALER;
                        end else if (fll_failed) begin
                            state <= FAIL;
                            cause <= FLL_GAIN;
                        end else if (fll_done) begin
                            state <= TDCNORM;
                        end

                    TDCNORM:
                        if (norm_failed) begin
                            state <= FAIL;
                            cause <= FEW_RUNS;
                        end else if (norm_done) begin
                            state <= TRIM;
                            fdcc_rst <= 1'b0;
                        end

                    TRIM:
                        if (trim_no_fb || trim_no_window || trim_out_of_retries) begin
                            state <= FAIL;
                            cause <= trim_no_fb ? NO_FB : trim_no_window ? NO_WINDOW : TRIM_RETRIES;
                            fdcc_rst <= 1'b1;
                        end else if (trim_done) begin
                            state <= ALIGN;
                            timer <= '0;
                            fdcc_rst <= 1'b1;
                        end

                    // FDCC reset released on a REF edge, then FB is brought onto the set point
                    ALIGN:
                        if (fdcc_rst) begin
                            if (timer == 10'(FDCC_RESET_CYCLES - 1)) begin
                                fdcc_rst <= 1'b0;
                                fb_seen <= 1'b0;
                                timer <= '0;
                            end
                        end else begin
                            if (fb_edges != '0)
                                fb_seen <= 1'b1;
                            if (aligned) begin
                                state <= TRACK;
                                timer <= '0;
                            end else if (!fb_seen && timer == 10'(FB_TIMEOUT - 1)) begin
                                state <= FAIL;
                                cause <= NO_FB;
                                fdcc_rst <= 1'b1;
                            end else if (timer == 10'(ALIGN_TIMEOUT - 1)) begin
                                state <= FAIL;
                                cause <= NO_ALIGN;
                                fdcc_rst <= 1'b1;
                            end
                        end

                    TRACK:
                        if (detector_locked) begin
                            state <= LOCKED;
                        end else if (timer == 10'(TRACK_TIMEOUT - 1)) begin
                            timer <= '0;
                            fdcc_rst <= 1'b1;
                            if (track_retries == 2'(TRACK_RETRIES)) begin
                                state <= FAIL;
                                cause <= NO_LOCK;
                            end else begin
                                track_retries <= track_retries + 2'd1;
                                state <= ALIGN;
                            end
                        end

                    // Lost lock: the output is already gated through out_en
                    LOCKED:
                        if (!detector_locked) begin
                            fdcc_rst <= 1'b1;
                            track_retries <= '0;
                            if (reacquisitions == reacquire_limit) begin
                                state <= FAIL;
                                cause <= LOCK_LOST;
                            end else begin
                                reacquisitions <= reacquisitions + 4'd1;
                                state <= BAND;
                            end
                        end

                    FAIL:
                        ;

                    default:
                        state <= RESET;
                endcase
            end
        end

endmodule
