`timescale 1ps/1fs

// Self-checking testbench of the band search against a table of band frequencies

module band_search_tb;

    localparam int PERIOD = 4000;
    localparam int LATENCY = 38;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic [4:0] modulus = '0;
    logic count_done;
    logic [11:0] count;
    logic count_start;
    logic long_count;
    logic [4:0] band;
    logic done, out_of_range;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    band_search search (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .modulus(modulus),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .long_count(long_count),
        .band(band),
        .done(done),
        .out_of_range(out_of_range)
    );

    // Band frequencies at mid FINE and the counts a band gives at /8 over 32 cycles and at /4
    // over 128 cycles, each shifted by a count phase
    real scale = 1.0;
    real ratio = 1.03;
    real phase = 0.0;
    real fine_phase = 0.0;

    function automatic real frequency(input int b);
        return scale * 3.2e9 * (ratio ** b);
    endfunction

    function automatic int band_count(input int b);
        return int'($floor(frequency(b) * 32.0 * 4e-9 / 8.0 + phase));
    endfunction

    function automatic int fine_count(input int b);
        return int'($floor(frequency(b) * 128.0 * 4e-9 / 4.0 + fine_phase));
    endfunction

    // Counter model: the count of the band in force at the start, LATENCY cycles later
    plant_counter #(
        .LATENCY(LATENCY)
    ) counter (
        .ref_clk(ref_clk),
        .start(count_start),
        .value(12'(long_count ? fine_count(band) : band_count(band))),
        .done(count_done),
        .count(count)
    );

    // Two fine counts, each up to a count off, decide between the bands either side of the
    // target, so only a difference of distances above two counts (15.625 MHz) is binding.
    localparam real RESOLUTION = 2.0 * 7.8125e6;

    int kept_wrong;
    int decided;

    // The band kept must be one of the two either side of the target, and the nearer of them
    // wherever their distances differ by more than the resolution.
    task automatic check_nearer(input string name, input int goal);
        real target_hz, below_hz, above_hz;
        int below;
        target_hz = goal * 250.0e6;
        below = 0;
        for (int b = 0; b < 32; b++)
            if (frequency(b) <= target_hz)
                below = b;
        below_hz = target_hz - frequency(below);
        above_hz = frequency(below + 1) - target_hz;
        check_range({name, ": a band either side of the target"}, band, below, below + 1);
        if (below_hz - above_hz > RESOLUTION || above_hz - below_hz > RESOLUTION) begin
            decided++;
            if (band != (below_hz < above_hz ? below : below + 1))
                kept_wrong++;
            check({name, ": the nearer band"}, band, below_hz < above_hz ? below : below + 1);
        end
    endtask

    logic outside;
    logic ended_long;
    logic ended_above;

    // Runs one search; outside keeps out_of_range and ended_long the prescaler ratio, which
    // clear with enable
    task automatic search_for(input int n, output int cycles);
        modulus = 5'(n);
        counter.made = 0;
        enable = 1'b1;
        cycles = 0;
        while (!done && !out_of_range && cycles < 2000) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        outside = out_of_range;
        ended_long = long_count;
        ended_above = search.first_above;
        enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    int cycles;
    int counted_below;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Every modulus, at two phases of each count
        for (int n = 14; n <= 20; n++)
            for (int p = 0; p < 4; p++) begin
                phase = (p % 2) * 0.5;
                fine_phase = (p / 2) * 0.5;
                search_for(n, cycles);
                check($sformatf("N = %0d, phases %0d: in range", n, p), outside, 0);
                check_nearer($sformatf("N = %0d, phases %0d", n, p), n);
                check($sformatf("N = %0d, phases %0d: counts", n, p), counter.made, 7);
                check($sformatf("N = %0d, phases %0d: /4 at the end", n, p), ended_long, 1);
            end
        phase = 0.0;
        fine_phase = 0.0;
        search_for(18, cycles);
        // Each count: two settling cycles, the start, the counter and the done cycle
        check("cycles of seven counts", cycles, 7 * (LATENCY + 4) + 2);

        // The target swept across the gap between two bands in steps of 2.5 MHz, with bands 2 %
        // apart (100 MHz at 5 GHz). A coarse count that rounds down then often keeps a band up
        // to 62.5 MHz above the target, and the neighbour below must be counted.
        ratio = 1.02;
        phase = 0.0;
        fine_phase = 0.5;
        decided = 0;
        kept_wrong = 0;
        counted_below = 0;
        for (int step = 0; step < 40; step++) begin
            scale = 5.0e9 / (3.2e9 * (1.02 ** 22) * (1.0 + 0.0005 * step));
            search_for(20, cycles);
            check_nearer($sformatf("sweep step %0d", step), 20);
            counted_below += int'(ended_above);
        end
        check_range("sweep: steps with a nearer band", decided, 20, 40);
        check("sweep: nearer band missed", kept_wrong, 0);
        check_range("sweep: searches that counted the band below", counted_below, 5, 40);
        ratio = 1.03;

        // Every trial too fast: band 0 is counted as well, 0.2 count above the target of N = 16
        scale = 64.2 / (3.2e9 * 32.0 * 4e-9 / 8.0);
        phase = 0.0;
        search_for(16, cycles);
        check("target at band 0", band, 0);
        check("band 0 in range", outside, 0);
        check("seven counts at the bottom", counter.made, 7);
        search_for(15, cycles);
        check("target below band 0", outside, 1);
        check("six counts below band 0", counter.made, 6);

        // Every trial too slow, band 31 0.2 count above the target of N = 15, and its neighbour
        // below counted at /4
        scale = 60.2 / (3.2e9 * (1.03 ** 31) * 32.0 * 4e-9 / 8.0);
        search_for(15, cycles);
        check("target at band 31", band, 31);
        check("band 31 in range", outside, 0);
        check("seven counts at the top", counter.made, 7);
        search_for(16, cycles);
        check("target above band 31", outside, 1);
        check("five counts above band 31", counter.made, 5);

        summary();
    end

endmodule
