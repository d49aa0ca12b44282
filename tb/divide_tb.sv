`timescale 1ps/1fs

// Self-checking testbench of the serial divider

module divide_tb;

    localparam int PERIOD = 4000;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic [31:0] numerator = '0;
    logic [27:0] denominator = '0;
    logic [3:0] bits = '0;
    logic busy, done, overflow;
    logic [12:0] quotient;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    serial_divide divider (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .numerator(numerator),
        .denominator(denominator),
        .bits(bits),
        .busy(busy),
        .done(done),
        .overflow(overflow),
        .quotient(quotient)
    );

    // Divides and returns the cycles from start to done
    task automatic divide(input logic [31:0] a, input logic [27:0] b, input logic [3:0] width, output int cycles);
        numerator = a;
        denominator = b;
        bits = width;
        start = 1'b1;
        @(posedge ref_clk) #1;
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 40) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
    endtask

    task automatic expect_quotient(input logic [31:0] a, input logic [27:0] b, input logic [3:0] width);
        int cycles;
        divide(a, b, width, cycles);
        check($sformatf("%0d / %0d in %0d bits", a, b, width), quotient, a / b);
        check($sformatf("%0d / %0d no overflow", a, b), overflow, 0);
        check($sformatf("%0d / %0d cycles", a, b), cycles, width + 1);
    endtask

    task automatic expect_overflow(input string name, input logic [31:0] a, input logic [27:0] b,
                                   input logic [3:0] width);
        int cycles;
        divide(a, b, width, cycles);
        check({name, " overflow"}, overflow, 1);
        check({name, " ends at once"}, cycles, 1);
    endtask

    logic [31:0] a;
    logic [27:0] b;
    logic [3:0] width;
    int unsigned seed = 7;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        @(posedge ref_clk) #1;

        // Known answers
        expect_quotient(32'd100, 28'd7, 4'd5);
        expect_quotient(32'd7, 28'd100, 4'd5);
        expect_quotient(32'd4095, 28'd1, 4'd12);
        expect_quotient(32'd0, 28'd3, 4'd1);
        expect_quotient(32'd1 << 28, 28'd65536, 4'd13);

        // G of 8.0 in Q4.8 for P = 25 stages and c = 61.5 counts, rounded
        expect_quotient(32'd3 * (32'd1 << 29) + 32'd1600 * 32'd246, 28'd2 * 28'd1600 * 28'd246, 4'd12);
        check("G for P = 25, c = 61.5", quotient, 2046);

        // The largest quotient that fits, and one more
        expect_quotient(32'd8191 * 32'd3 + 32'd2, 28'd3, 4'd13);
        expect_overflow("quotient 8192", 32'd8192 * 32'd3, 28'd3, 4'd13);
        expect_overflow("quotient 2048 in 11 bits", 32'd2048, 28'd1, 4'd11);
        expect_overflow("zero divisor", 32'd5, 28'd0, 4'd4);
        expect_overflow("zero bits", 32'd0, 28'd5, 4'd0);

        // Random quotient and remainder, rebuilt into a numerator
        repeat (40) begin
            width = 4'($urandom(seed) % 13 + 1);
            b = 26'($urandom(seed) % (1 << 18) + 1);
            a = 32'($urandom(seed) % (1 << width)) * 32'(b) + 32'($urandom(seed) % b);
            expect_quotient(a, b, width);
        end

        summary();
    end

endmodule
