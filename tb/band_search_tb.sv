`timescale 1ps/1fs

// Self-checking testbench of the band search against a table of band frequencies

module band_search_tb;

    localparam int PERIOD = 4000;
    localparam int LATENCY = 38;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic [6:0] target = '0;
    logic count_done;
    logic [11:0] count;
    logic count_start;
    logic [4:0] band;
    logic done, out_of_range;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    band_search search (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .target(target),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .band(band),
        .done(done),
        .out_of_range(out_of_range)
    );

    // Band frequencies at mid FINE, 3 % apart, and the count a band gives at /8 over 32 cycles
    real scale = 1.0;
    real phase = 0.0;

    function automatic real frequency(input int b);
        return scale * 3.2e9 * (1.03 ** b);
    endfunction

    function automatic int band_count(input int b);
        return int'($floor(frequency(b) * 32.0 * 4e-9 / 8.0 + phase));
    endfunction

    // Counter model: the count of the band in force at the start, LATENCY cycles later
    plant_counter #(
        .LATENCY(LATENCY)
    ) counter (
        .ref_clk(ref_clk),
        .start(count_start),
        .value(12'(band_count(band))),
        .done(count_done),
        .count(count)
    );

    // The band the search should keep, from the same counts
    function automatic int expected_band(input int goal);
        int below;
        below = -1;
        for (int b = 0; b < 32; b++)
            if (band_count(b) <= goal)
                below = b;
        if (below < 0 || (below == 31 && band_count(31) < goal))
            return -1;
        if (below == 31)
            return 31;
        return goal - band_count(below) <= band_count(below + 1) - goal ? below : below + 1;
    endfunction

    logic outside;

    // Runs one search; outside keeps out_of_range, which clears with enable
    task automatic search_for(input int goal, output int cycles);
        target = 7'(goal);
        counter.made = 0;
        enable = 1'b1;
        cycles = 0;
        while (!done && !out_of_range && cycles < 1000) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        outside = out_of_range;
        enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    int cycles;
    int want;
    int nearest_distance;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Every modulus, at two count phases
        for (int n = 14; n <= 20; n++)
            for (int p = 0; p < 2; p++) begin
                phase = p * 0.5;
                want = expected_band(4 * n);
                search_for(4 * n, cycles);
                check($sformatf("N = %0d, phase %0.1f: band", n, phase), band, want);
                check($sformatf("N = %0d, phase %0.1f: in range", n, phase), outside, 0);
                nearest_distance = 1000;
                for (int b = 0; b < 32; b++)
                    if ((band_count(b) - 4 * n) ** 2 < nearest_distance)
                        nearest_distance = (band_count(b) - 4 * n) ** 2;
                check($sformatf("N = %0d, phase %0.1f: nearest count", n, phase),
                      (band_count(band) - 4 * n) ** 2, nearest_distance);
                check_range($sformatf("N = %0d, phase %0.1f: counts", n, phase), counter.made, 5, 6);
            end
        phase = 0.0;

        // A target on a band's count, and one halfway between two bands
        search_for(band_count(10), cycles);
        check("target on band 10", band, 10);
        check("five counts when a band is below the target", counter.made, 5);
        // Each count: two settling cycles, the start, the counter and the done cycle
        check("cycles of five counts", cycles, 5 * (LATENCY + 4) + 2);

        // Every trial too fast: band 0 is counted as well
        scale = 1.4;
        want = band_count(0);
        search_for(want, cycles);
        check("target at band 0", band, 0);
        check("band 0 in range", outside, 0);
        check("six counts at the bottom", counter.made, 6);
        search_for(want - 1, cycles);
        check("target below band 0", outside, 1);
        check("six counts below band 0", counter.made, 6);

        // Every trial too slow
        scale = 0.5;
        want = band_count(31);
        search_for(want, cycles);
        check("target at band 31", band, 31);
        check("band 31 in range", outside, 0);
        search_for(want + 1, cycles);
        check("target above band 31", outside, 1);
        check("five counts above band 31", counter.made, 5);

        summary();
    end

endmodule
