`timescale 1ps/1fs

// Self-checking testbench of the prescaler counter and its handshake

module counter_tb;

    localparam int PERIOD = 4000;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic prescaled = 1'b0;
    logic start = 1'b0;
    logic long_window = 1'b0;
    logic busy, done, timeout;
    logic [11:0] count;

    // Prescaler half period in fs, 0 for a dead clock
    longint half_period = 375_000;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    always begin
        if (half_period == 0)
            #1000;
        else
            #(half_period * 1fs) prescaled = ~prescaled;
    end

    prescale_counter counter (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .prescaled(prescaled),
        .start(start),
        .long_window(long_window),
        .busy(busy),
        .done(done),
        .timeout(timeout),
        .count(count)
    );

    // Starts a count and waits for its end, returning the REF cycles it took
    task automatic measure(input logic long, output int cycles, output logic timed_out);
        long_window = long;
        start = 1'b1;
        @(posedge ref_clk) #1;
        start = 1'b0;
        cycles = 1;
        while (!done && !timeout && cycles < 400) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        timed_out = timeout;
    endtask

    // A window of W REF cycles at a prescaler period T counts W * 4 ns / T, within one count
    task automatic expect_count(input string name, input logic long, input longint half);
        int cycles;
        logic timed_out;
        real expected;
        half_period = half;
        expected = (long ? 128.0 : 32.0) * PERIOD * 1000.0 / (2.0 * half);
        measure(long, cycles, timed_out);
        check({name, " done"}, timed_out, 0);
        check_range({name, " count"}, count, longint'($ceil(expected - 1.0)), longint'($floor(expected + 1.0)));
    endtask

    int cycles;
    logic timed_out;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        enable = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1;

        // Fast, slow and uneven prescaler clocks, both windows
        expect_count("1.333 GHz over 32", 1'b0, 375_000);
        expect_count("1.333 GHz over 128", 1'b1, 375_000);
        expect_count("250 MHz over 32", 1'b0, 2_000_000);
        expect_count("937 MHz over 128", 1'b1, 533_333);
        expect_count("437.5 MHz over 32", 1'b0, 1_142_857);
        half_period = 400_000;
        measure(1'b1, cycles, timed_out);
        check_range("count of 1.25 GHz over 128", count, 639, 641);
        check_range("cycles of a 128 window", cycles, 129, 128 + 8);
        check("idle after the count", busy, 0);

        // Dead clock: the first capture is never acknowledged
        half_period = 0;
        repeat (4) @(posedge ref_clk);
        #1;
        measure(1'b0, cycles, timed_out);
        check("dead clock times out", timed_out, 1);
        check("dead clock timeout after 24 cycles", cycles, 25);

        // A clock that stops inside the window times out on the second capture
        enable = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 enable = 1'b1;
        half_period = 375_000;
        repeat (4) @(posedge ref_clk);
        #1;
        long_window = 1'b1;
        start = 1'b1;
        @(posedge ref_clk) #1;
        start = 1'b0;
        repeat (40) @(posedge ref_clk);
        #1 half_period = 0;
        cycles = 41;
        while (!done && !timeout && cycles < 400) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        check("clock stopped in the window times out", timeout, 1);
        check("second capture timeout", cycles, 128 + 25);

        // While the clock was dead the handshake stayed open, and the prescaler reset clears it
        enable = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 enable = 1'b1;
        half_period = 375_000;
        repeat (4) @(posedge ref_clk);
        #1;
        expect_count("count after a dead clock", 1'b0, 375_000);

        // A start while the prescaler is off is ignored
        enable = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1;
        start = 1'b1;
        @(posedge ref_clk) #1;
        start = 1'b0;
        check("no count while off", busy, 0);

        summary();
    end

endmodule
