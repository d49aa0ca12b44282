`timescale 1ps/1fs

// Counts prescaler edges over 32 or 128 REF cycles. A counter in the prescaler domain runs
// freely and is captured at both ends of the window through a toggle handshake: REF toggles the
// request, the prescaler domain captures and toggles the acknowledge back. The count is the
// difference of the two captures, so the synchroniser latency, equal at both ends, cancels.

module prescale_counter #(
    parameter int TIMEOUT = 24
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prescaled,
    input  logic        start,
    input  logic        long_window,
    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic [11:0] count
);

    typedef enum logic [1:0] {IDLE, FIRST, WINDOW, SECOND} phase_t;

    // REF side
    phase_t phase;
    logic run;
    logic request;
    logic [1:0] acknowledge_sync;
    logic [7:0] timer;
    logic [11:0] first_capture;
    logic acknowledged, window_end, late;

    // Prescaler side
    logic [1:0] prescaled_reset;
    logic [2:0] request_sync;
    logic acknowledge;
    logic [11:0] running;
    logic [11:0] captured;

    // The prescaler domain is held in reset while the prescaler is off, so a handshake left
    // open by a dead clock cannot complete a later count with a stale capture.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            run <= 1'b0;
        else
            run <= enable;

    always_ff @(posedge prescaled or negedge run)
        if (!run)
            prescaled_reset <= 2'b00;
        else
            prescaled_reset <= {prescaled_reset[0], 1'b1};

    always_ff @(posedge prescaled or negedge prescaled_reset[1])
        if (!prescaled_reset[1]) begin
            request_sync <= '0;
            acknowledge <= 1'b0;
            running <= '0;
            captured <= '0;
        end else begin
            running <= running + 12'd1;
            request_sync <= {request_sync[1:0], request};
            if (request_sync[2] != request_sync[1]) begin
                captured <= running;
                acknowledge <= ~acknowledge;
            end
        end

    // Handshake and window
    assign acknowledged = acknowledge_sync[1] == request;
    assign window_end = timer == (long_window ? 8'd127 : 8'd31);
    assign late = timer == 8'(TIMEOUT - 1);
    assign busy = phase != IDLE;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            request <= 1'b0;
            acknowledge_sync <= '0;
            timer <= '0;
            first_capture <= '0;
            count <= '0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            done <= 1'b0;
            timeout <= 1'b0;
            timer <= timer + 8'd1;

            if (!run) begin
                phase <= IDLE;
                request <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            request <= ~request;
                            timer <= '0;
                            phase <= FIRST;
                        end
                    FIRST:
                        if (acknowledged) begin
                            first_capture <= captured;
                            phase <= WINDOW;
                        end else if (late) begin
                            timeout <= 1'b1;
                            phase <= IDLE;
                        end
                    WINDOW:
                        if (window_end) begin
                            request <= ~request;
                            timer <= '0;
                            phase <= SECOND;
                        end
                    SECOND:
                        if (acknowledged) begin
                            count <= captured - first_capture;
                            done <= 1'b1;
                            phase <= IDLE;
                        end else if (late) begin
                            timeout <= 1'b1;
                            phase <= IDLE;
                        end
                endcase
            end
        end

endmodule
