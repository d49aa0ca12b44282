`timescale 1ps/1fs

// Whole high and low runs of one TDC snapshot of CKL. A majority of five neighbouring stages
// first removes bubbles up to two stages wide, which no real half period comes near. A whole run
// lies between two transitions, so the stages from the first transition to the last one hold
// exactly the whole runs, and their ones and zeros give the summed high and low lengths.

module run_length (
    input  logic [47:0] word,
    output logic [5:0]  high_length,
    output logic [5:0]  low_length,
    output logic [4:0]  high_runs,
    output logic [4:0]  low_runs
);

    logic [51:0] padded;
    logic [47:0] level;
    logic [46:0] change;
    logic [47:0] below;
    logic [47:0] above;
    logic [47:0] enclosed;
    logic [5:0] rising;
    logic [5:0] falling;
    logic any_change;

    // Bubble filter. The word is mirrored at its ends, so that a bubble in an end stage is removed
    // and not cut off as a short run. The price is that an edge between stages 0 and 1 is lost.
    assign padded = {word[45], word[46], word, word[1], word[2]};

    always_comb
        for (int i = 0; i < 48; i++)
            level[i] = 3'(padded[i]) + 3'(padded[i + 1]) + 3'(padded[i + 2]) + 3'(padded[i + 3])
                       + 3'(padded[i + 4]) >= 3'd3;

    // Transitions, and the stages between the first and the last
    assign change = level[46:0] ^ level[47:1];
    assign any_change = |change;

    always_comb begin
        below[0] = 1'b0;
        for (int j = 1; j < 48; j++)
            below[j] = below[j - 1] | change[j - 1];
        above[47] = 1'b0;
        for (int j = 46; j >= 0; j--)
            above[j] = above[j + 1] | change[j];
    end

    assign enclosed = below & above;

    always_comb begin
        high_length = '0;
        low_length = '0;
        rising = '0;
        falling = '0;
        for (int j = 0; j < 48; j++) begin
            high_length = high_length + 6'(enclosed[j] && level[j]);
            low_length = low_length + 6'(enclosed[j] && !level[j]);
        end
        for (int p = 0; p < 47; p++) begin
            rising = rising + 6'(change[p] && level[p + 1]);
            falling = falling + 6'(change[p] && !level[p + 1]);
        end
    end

    // The run after the last transition reaches stage 47 and is not whole
    assign high_runs = 5'(rising - 6'(any_change && level[47]));
    assign low_runs = 5'(falling - 6'(any_change && !level[47]));

endmodule
