`timescale 1ps/1fs

// Restoring divider, one quotient bit a REF cycle. The caller asks for as many quotient bits as
// the result can need, and a quotient that would not fit, or a zero divisor, ends the division at
// once with overflow set. Rounding is the caller's, by the numerator and divisor it passes.

module serial_divide (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [27:0] denominator,
    input  logic [3:0]  bits,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic [12:0] quotient
);

    logic [40:0] remainder;
    logic [40:0] divisor;
    logic [3:0] left;
    logic [40:0] limit;
    logic fits;

    assign limit = {13'b0, denominator} << bits;
    assign fits = denominator != '0 && bits != '0 && bits <= 4'd13 && {9'b0, numerator} < limit;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            remainder <= '0;
            divisor <= '0;
            left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            overflow <= 1'b0;
            quotient <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                quotient <= '0;
                overflow <= !fits;
                remainder <= {9'b0, numerator};
                divisor <= limit >> 1;
                left <= bits;
                busy <= fits;
                done <= !fits;
            end else if (busy) begin
                if (remainder >= divisor) begin
                    remainder <= remainder - divisor;
                    quotient <= {quotient[11:0], 1'b1};
                end else begin
                    quotient <= {quotient[11:0], 1'b0};
                end
                divisor <= divisor >> 1;
                left <= left - 4'd1;
                if (left == 4'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
