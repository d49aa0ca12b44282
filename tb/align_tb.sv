`timescale 1ps/1fs

// Self-checking testbench of the phase alignment against an FB edge that moves by the FINE code

module align_tb;

    localparam int PERIOD = 4000;
    localparam int LIMIT = 200;
    localparam real FLL_CODE = 240.0;
    localparam real PERIOD_STAGES = 571.0;
    // The set point is the edge between codes 24 and 25, at 25.0 stages here because a code counts
    // whole stages, and a landing may miss it by 1.5 stages either way (in 1/10 stage).
    localparam int LANDED_LOW = 235;
    localparam int LANDED_HIGH = 264;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic [11:0] gain;
    logic [5:0] position = '0;
    logic in_range = 1'b0;
    logic [8:0] fine, centre;
    logic done;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    phase_align alignment (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .fll_code(9'(int'(FLL_CODE))),
        .gain(gain),
        .position(position),
        .in_range(in_range),
        .fine(fine),
        .centre(centre),
        .done(done)
    );

    // FB edge in TDC stages after the sampling window opens, as the ones of a rising edge count
    // it, wrapping at one REF period. Between two samples the edge moves by the drift of the FINE
    // code in force, and the part `late` of each move already comes from the code set at the
    // later sample.
    real edge_position;
    real true_gain;
    real residual;
    real late;

    function automatic real drift_of(input real code);
        return (FLL_CODE - code) / true_gain + residual;
    endfunction

    // The sample of REF edge k reaches the logic at edge k + 1
    real previous_fine;

    task automatic step_plant(input real code);
        edge_position += (1.0 - late) * drift_of(previous_fine) + late * drift_of(code);
        if (edge_position >= PERIOD_STAGES - 100.0)
            edge_position -= PERIOD_STAGES;
        previous_fine = code;
        in_range = edge_position >= 1.0 && edge_position < 48.0;
        position = edge_position < 0.0 ? 6'd0 : edge_position >= 48.0 ? 6'd48 : 6'($rtoi($floor(edge_position)));
    endtask

    // Runs an alignment and follows it with the loop filter's preset, keeping the edge position
    // of the first sample after the hand-over and the error of the centre code against the one
    // that runs at exactly N x REF
    real landed;
    real centre_error;

    task automatic align(input real start, output int cycles);
        edge_position = start;
        previous_fine = FLL_CODE;
        position = '0;
        in_range = 1'b0;
        enable = 1'b1;
        cycles = 0;
        while (!done && cycles < LIMIT) begin
            @(posedge ref_clk) #1;
            step_plant($itor(fine));
            cycles++;
        end
        @(posedge ref_clk) #1;
        step_plant($itor(centre));
        landed = edge_position;
        centre_error = $itor(centre) - (FLL_CODE + residual * true_gain);
        enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    int cycles;
    real residuals [5] = '{0.0, 0.45, -0.45, 1.6, -1.6};
    real starts [4] = '{-30.0, -5.0, 0.5, 30.0};
    real lates [2] = '{0.0, 0.1};
    real gain_errors [2] = '{0.97, 1.03};
    string name;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        gain = 12'(256 * 8);
        @(posedge ref_clk) #1;

        // Residual frequency errors up to the FLL's worst at 3.5 GHz and ff, G off by 3 % both
        // ways, the sample window early and late, and the edge starting at three phases
        foreach (residuals[r])
            foreach (gain_errors[g])
                foreach (lates[l])
                    foreach (starts[s]) begin
                        true_gain = 8.0;
                        gain = 12'(int'(256.0 * true_gain * gain_errors[g]));
                        residual = residuals[r];
                        late = lates[l];
                        name = $sformatf("residual %0.2f, G x %0.2f, late %0.1f, start %0.1f", residual,
                                         gain_errors[g], late, starts[s]);
                        align(starts[s], cycles);
                        check_range({name, ": cycles"}, cycles, 30, 40);
                        check_range({name, ": first sample in TRACK, 1/10 stage"}, int'($floor(10.0 * landed)),
                                    LANDED_LOW, LANDED_HIGH);
                        check_range({name, ": centre error, 1/10 code"}, int'($floor(10.0 * centre_error)),
                                    -15, 15);
                    end

        // A small G, where the slewing code does not reach FINE 0
        true_gain = 3.0;
        gain = 12'(int'(256.0 * true_gain));
        residual = 0.8;
        late = 0.06;
        align(-12.0, cycles);
        check_range("G = 3: first sample in TRACK, 1/10 stage", int'($floor(10.0 * landed)), LANDED_LOW, LANDED_HIGH);
        check_range("G = 3: centre error, 1/10 code", int'($floor(10.0 * centre_error)), -15, 15);

        // A large G, where the slewing code is clamped at FINE 0 and FB slews in more slowly
        true_gain = 15.0;
        gain = 12'(int'(256.0 * true_gain));
        residual = -0.8;
        align(-12.0, cycles);
        check("G = 15: slewing code clamped", alignment.starting_fine, 0);
        check_range("G = 15: first sample in TRACK, 1/10 stage", int'($floor(10.0 * landed)), LANDED_LOW, LANDED_HIGH);
        check_range("G = 15: centre error, 1/10 code", int'($floor(10.0 * centre_error)), -15, 15);

        // An edge that leaves the range in the first round sends the alignment back to slewing
        true_gain = 8.0;
        gain = 12'(256 * 8);
        residual = 0.3;
        late = 0.06;
        edge_position = -10.0;
        previous_fine = FLL_CODE;
        position = '0;
        in_range = 1'b0;
        enable = 1'b1;
        cycles = 0;
        while (alignment.step != 2'd1 && cycles < LIMIT) begin
            @(posedge ref_clk) #1;
            step_plant($itor(fine));
            cycles++;
        end
        repeat (4) begin
            @(posedge ref_clk) #1;
            step_plant($itor(fine));
        end
        edge_position = edge_position + 30.0;
        repeat (2) begin
            @(posedge ref_clk) #1;
            step_plant($itor(fine));
        end
        check("edge out of range: slewing again", alignment.step, 0);
        enable = 1'b0;
        @(posedge ref_clk) #1;
        align(-10.0, cycles);
        check_range("after a restart: first sample in TRACK, 1/10 stage", int'($floor(10.0 * landed)), LANDED_LOW, LANDED_HIGH);

        summary();
    end

endmodule
