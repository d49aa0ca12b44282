`timescale 1ps/1fs

// Lock is declared on the REF edge that decodes the lock_count-th consecutive sample within LOCK_TOL
// codes of the set point, judged on the half-code error so that the window is symmetric about the
// code edge, and it is then held through ordinary errors. Only a loss event clears it: four
// saturated TDC samples in a row, a jump between samples of more than half_period codes, or FINE
// within 1/16 of a rail. A loss event also restarts the count while unlocked, and the cause of the
// last loss of lock (1 saturated, 2 jump, 3 rail) is kept until reset.

module lock_detect #(
    parameter int LOCK_TOL = 4
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic [5:0]         position,
    input  logic signed [6:0]  sample_error,
    input  logic signed [6:0]  half_error,
    input  logic [8:0]         fine,
    input  logic [7:0]         lock_count,
    input  logic [5:0]         half_period,
    output logic               locked,
    output logic [1:0]         loss_cause
);

    localparam logic [1:0] CAUSE_NONE = 2'd0;
    localparam logic [1:0] CAUSE_SATURATED = 2'd1;
    localparam logic [1:0] CAUSE_JUMP = 2'd2;
    localparam logic [1:0] CAUSE_RAIL = 2'd3;

    logic [7:0] count;
    logic [1:0] saturated_run;
    logic signed [6:0] previous;
    logic primed;

    logic saturated, saturated_loss, jump_loss, rail_loss, loss, good;
    logic signed [7:0] difference;
    logic [7:0] jump;
    logic [6:0] magnitude;
    logic [7:0] count_next;
    logic [1:0] cause;

    // Loss events
    assign saturated = position == 6'd0 || position == 6'd48;
    assign saturated_loss = saturated && saturated_run == 2'd3;

    // The first sample after reset or clear has no predecessor and is not checked for a jump.
    assign difference = 8'(sample_error) - 8'(previous);
    assign jump = difference[7] ? 8'(-difference) : 8'(difference);
    assign jump_loss = primed && jump > {2'b0, half_period};

    assign rail_loss = fine < 9'd32 || fine > 9'd479;

    assign loss = saturated_loss || jump_loss || rail_loss;
    assign cause = saturated_loss ? CAUSE_SATURATED : jump_loss ? CAUSE_JUMP : CAUSE_RAIL;

    // Good samples, |2p - 2 SET_POINT - 1| <= 2 LOCK_TOL + 1
    assign magnitude = half_error[6] ? 7'(-half_error) : 7'(half_error);
    assign good = magnitude <= 7'(2 * LOCK_TOL + 1);
    assign count_next = count == 8'd255 ? count : count + 8'd1;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            saturated_run <= '0;
            previous <= '0;
            primed <= 1'b0;
            locked <= 1'b0;
            loss_cause <= CAUSE_NONE;
        end else if (clear) begin
            count <= '0;
            saturated_run <= '0;
            primed <= 1'b0;
            locked <= 1'b0;
        end else begin
            previous <= sample_error;
            primed <= 1'b1;

            if (!saturated)
                saturated_run <= '0;
            else if (saturated_run != 2'd3)
                saturated_run <= saturated_run + 2'd1;

            if (loss) begin
                count <= '0;
                locked <= 1'b0;
                if (locked)
                    loss_cause <= cause;
            end else if (!good) begin
                count <= '0;
            end else begin
                count <= count_next;
                if (count_next >= lock_count)
                    locked <= 1'b1;
            end
        end

endmodule
