`timescale 1ps/1fs

// Search of one FDCC current DAC for the window that counts the target. More current gives a
// smaller count. We first bisect the coarse table for the highest code whose count at fine 0 is
// still above the target, then bisect the fine sweep for both window edges: the lowest fine code
// counting at most the target and the lowest counting below it. Every reading narrows both.

module trim_search (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [3:0]  target,
    input  logic        reading_valid,
    input  logic [3:0]  reading,
    output logic [12:0] code,
    output logic        finished,
    output logic        missing,
    output logic        broken
);

    import coarse_codes::*;

    typedef enum logic [1:0] {COARSE, EDGES, FOUND, STOPPED} step_t;

    step_t step;

    // Coarse codes counting above the target at fine 0: between coarse_low and coarse_high
    logic [5:0] coarse_low;
    logic [5:0] coarse_high;
    logic [5:0] coarse_probe;
    logic [5:0] coarse_index;

    // Each edge lies in (low, high], 32 meaning beyond the sweep
    logic [5:0] low_edge_low, low_edge_high;
    logic [5:0] high_edge_low, high_edge_high;
    logic [5:0] fine_probe;
    logic low_open, high_open;
    logic [4:0] centre;

    logic [6:0] coarse_sum;

    assign coarse_sum = 7'(coarse_low) + 7'(coarse_high) - 7'd1;
    assign coarse_probe = coarse_sum[6:1];
    assign low_open = low_edge_high > low_edge_low + 6'd1;
    assign high_open = high_edge_high > high_edge_low + 6'd1;
    assign fine_probe = low_open ? 6'((low_edge_low + low_edge_high) >> 1) : 6'((high_edge_low + high_edge_high) >> 1);
    assign centre = 5'((low_edge_high + high_edge_high) >> 1);

    logic [4:0] fine_code;

    assign fine_code = step == EDGES ? fine_probe[4:0] : centre;
    assign code = step == COARSE ? {coarse_code(coarse_probe), 5'd0} : {coarse_code(coarse_index), fine_code};

    task automatic start_over();
        step <= COARSE;
        coarse_low <= '0;
        coarse_high <= 6'(COARSE_COUNT);
        coarse_index <= '0;
        low_edge_low <= '0;
        low_edge_high <= 6'd32;
        high_edge_low <= '0;
        high_edge_high <= 6'd32;
        finished <= 1'b0;
        missing <= 1'b0;
        broken <= 1'b0;
    endtask

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            start_over();
        else if (clear)
            start_over();
        else begin
            case (step)
                COARSE:
                    if (coarse_low == coarse_high) begin
                        if (coarse_low == '0) begin
                            missing <= 1'b1;
                            step <= STOPPED;
                        end else begin
                            coarse_index <= coarse_low - 6'd1;
                            step <= EDGES;
                        end
                    end else if (reading_valid) begin
                        if (reading > target)
                            coarse_low <= coarse_probe + 6'd1;
                        else
                            coarse_high <= coarse_probe;
                    end

                EDGES:
                    if (low_edge_high <= low_edge_low || high_edge_high <= high_edge_low) begin
                        broken <= 1'b1;
                        step <= STOPPED;
                    end else if (!low_open && !high_open) begin
                        if (low_edge_high == 6'd32 || high_edge_high == 6'd32) begin
                            missing <= 1'b1;
                            step <= STOPPED;
                        end else if (high_edge_high == low_edge_high) begin
                            broken <= 1'b1;
                            step <= STOPPED;
                        end else begin
                            finished <= 1'b1;
                            step <= FOUND;
                        end
                    end else if (reading_valid) begin
                        if (reading > target) begin
                            low_edge_low <= fine_probe > low_edge_low ? fine_probe : low_edge_low;
                            high_edge_low <= fine_probe > high_edge_low ? fine_probe : high_edge_low;
                        end else if (reading == target) begin
                            low_edge_high <= fine_probe < low_edge_high ? fine_probe : low_edge_high;
                            high_edge_low <= fine_probe > high_edge_low ? fine_probe : high_edge_low;
                        end else begin
                            low_edge_high <= fine_probe < low_edge_high ? fine_probe : low_edge_high;
                            high_edge_high <= fine_probe < high_edge_high ? fine_probe : high_edge_high;
                        end
                    end

                default:
                    ;
            endcase
        end

endmodule
