`timescale 1ps/1fs

// Self-checking testbench of the whole-run extraction on hand-built TDC words

module run_length_tb;

    `include "checks.svh"

    logic [47:0] word;
    logic [5:0] high_length, low_length;
    logic [4:0] high_runs, low_runs;

    run_length runs (
        .word(word),
        .high_length(high_length),
        .low_length(low_length),
        .high_runs(high_runs),
        .low_runs(low_runs)
    );

    // A word from runs written Q0 first, for example "5:0 18:1 25:0" (48 stages in all)
    function automatic logic [47:0] build(input string runs);
        logic [47:0] built;
        int stage, length, position, level;
        built = '0;
        stage = 0;
        position = 0;
        while (position < runs.len()) begin
            length = 0;
            while (runs[position] != ":") begin
                length = length * 10 + (runs[position] - "0");
                position++;
            end
            level = runs[position + 1] - "0";
            position += 3;
            for (int i = 0; i < length; i++)
                built[stage + i] = 1'(level);
            stage += length;
        end
        if (stage != 48)
            $fatal(1, "word \"%s\" has %0d stages", runs, stage);
        return built;
    endfunction

    task automatic expect_runs(input string name, input logic [47:0] value, input int high, input int low,
                               input int high_count, input int low_count);
        word = value;
        #1;
        check({name, ": high length"}, high_length, high);
        check({name, ": low length"}, low_length, low);
        check({name, ": high runs"}, high_runs, high_count);
        check({name, ": low runs"}, low_runs, low_count);
    endtask

    initial begin
        // No whole run
        expect_runs("all zeros", '0, 0, 0, 0, 0);
        expect_runs("all ones", '1, 0, 0, 0, 0);
        expect_runs("rising edge only", build("20:1 28:0"), 0, 0, 0, 0);
        expect_runs("falling edge only", build("30:0 18:1"), 0, 0, 0, 0);
        expect_runs("two runs touching the ends", build("24:1 24:0"), 0, 0, 0, 0);

        // One whole run of each kind
        expect_runs("high 18, low 18", build("5:0 18:1 18:0 7:1"), 18, 18, 1, 1);
        expect_runs("low 11, high 25", build("3:1 11:0 25:1 9:0"), 25, 11, 1, 1);
        expect_runs("one whole high run", build("10:0 13:1 25:0"), 13, 0, 1, 0);
        expect_runs("one whole low run", build("2:1 40:0 6:1"), 0, 40, 0, 1);

        // Several periods of 20 stages
        expect_runs("two periods", build("3:0 10:1 10:0 10:1 10:0 5:1"), 20, 20, 2, 2);
        expect_runs("uneven duty", build("2:1 12:0 8:1 12:0 8:1 6:0"), 16, 24, 2, 2);

        // Bubbles of one and two stages are removed
        expect_runs("one bubble in a high run", build("5:0 8:1 1:0 9:1 18:0 7:1"), 18, 18, 1, 1);
        expect_runs("two-stage bubble in a low run", build("5:0 18:1 9:0 2:1 7:0 7:1"), 18, 18, 1, 1);
        expect_runs("bubble beside an edge splits the difference", build("5:0 17:1 1:0 1:1 18:0 6:1"), 18, 19, 1, 1);
        expect_runs("bubble at stage 0", build("1:1 4:0 18:1 18:0 7:1"), 18, 18, 1, 1);
        expect_runs("bubble at stage 47", build("5:0 18:1 18:0 6:1 1:0"), 18, 18, 1, 1);
        expect_runs("two bubbles, no whole run", build("20:1 1:0 11:1 8:0 1:1 7:0"), 0, 0, 0, 0);

        // An edge between stages 0 and 1 is taken for a bubble, and its run is not whole
        expect_runs("edge after stage 0", build("1:0 18:1 18:0 11:1"), 0, 18, 0, 1);
        expect_runs("edge after stage 1", build("2:0 18:1 18:0 10:1"), 18, 18, 1, 1);

        // A three-stage gap is a run of its own
        expect_runs("three-stage gap", build("5:0 8:1 3:0 7:1 18:0 7:1"), 15, 21, 2, 2);

        summary();
    end

endmodule
