`timescale 1ps/1fs

// Self-checking testbench of the FDCC trim against a behavioural FDCC at 5 GHz

module trim_tb;

    localparam int PERIOD = 4000;
    localparam real CK_PERIOD = 200.0;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic ck = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic fdcc_rst = 1'b1;
    logic [3:0] i_target = 4'd10;
    logic [3:0] k_target = 4'd10;
    logic [3:0] fb_edges;
    logic [12:0] ichg, idis;
    logic done, no_fb, no_window, out_of_retries;
    logic fb;
    logic [3:0] i_count, k_count;
    logic [3:0] i_seen;
    logic garble = 1'b0;
    logic [3:0] garbage = '0;

    always #(PERIOD / 2) ref_clk = ~ref_clk;
    always #(CK_PERIOD / 2) ck = ~ck;

    plant_fdcc fdcc (
        .ck(ck),
        .rst(fdcc_rst),
        .ichg(ichg),
        .idis(idis),
        .cnt_en(enable),
        .fb(fb),
        .i_count(i_count),
        .k_count(k_count)
    );

    fb_monitor monitor (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fb(fb),
        .edges(fb_edges)
    );

    // A garbled count changes every REF cycle
    always @(posedge ref_clk)
        garbage <= garbage + 4'd5;
    assign i_seen = garble ? garbage : i_count;

    fdcc_trim trim (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .i_target(i_target),
        .k_target(k_target),
        .i_count(i_seen),
        .k_count(k_count),
        .fb_edges(fb_edges),
        .ichg(ichg),
        .idis(idis),
        .done(done),
        .no_fb(no_fb),
        .no_window(no_window),
        .out_of_retries(out_of_retries)
    );

    // Distance of a code's current from each edge of the window that counts the target, in %
    function automatic real margin(input logic [12:0] code, input real scale, input int target, input logic upper);
        real current, low, high;
        current = fdcc.units(code);
        low = scale / (target * CK_PERIOD);
        high = scale / ((target - 1) * CK_PERIOD);
        return upper ? 100.0 * (1.0 - current / high) : 100.0 * (current / low - 1.0);
    endfunction

    // Runs the trim and returns the REF cycles it took and how it ended
    int cycles;
    int readings;
    logic [3:0] outcome;

    always @(posedge ref_clk)
        if (trim.reading_valid)
            readings++;

    // FDCC in reset for two REF cycles, counts cleared
    task automatic hold_fdcc();
        fdcc_rst = 1'b1;
        repeat (2) @(posedge ref_clk);
        #1;
    endtask

    task automatic run_trim(input int i, input int k);
        i_target = 4'(i);
        k_target = 4'(k);
        fdcc_rst = 1'b0;
        enable = 1'b1;
        cycles = 0;
        readings = 0;
        while (!(done || no_fb || no_window || out_of_retries) && cycles < 3000) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        outcome = {done, no_fb, no_window, out_of_retries};
        enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    int worst_cycles = 0;
    int worst_readings = 0;
    real worst_margin = 100.0;
    real low_margin, high_margin;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge ref_clk);
        #1;

        // Every split: both counts right and the codes inside their windows
        for (int i = 7; i <= 10; i++)
            for (int k = 7; k <= 10; k++) begin
                hold_fdcc();
                run_trim(i, k);
                check($sformatf("%0d + %0d trimmed", i, k), outcome, 4'b1000);
                repeat (8) @(posedge ref_clk);
                #1;
                check($sformatf("%0d + %0d charge count", i, k), i_count, i);
                check($sformatf("%0d + %0d discharge count", i, k), k_count, k);
                low_margin = margin(ichg, fdcc.charge_scale, i, 1'b0);
                high_margin = margin(ichg, fdcc.charge_scale, i, 1'b1);
                check_range($sformatf("%0d + %0d ICHG margin below, 0.1 %%", i, k), longint'(10 * low_margin), 40, 130);
                check_range($sformatf("%0d + %0d ICHG margin above, 0.1 %%", i, k), longint'(10 * high_margin), 40, 130);
                worst_margin = low_margin < worst_margin ? low_margin : worst_margin;
                worst_margin = high_margin < worst_margin ? high_margin : worst_margin;
                low_margin = margin(idis, fdcc.discharge_scale, k, 1'b0);
                high_margin = margin(idis, fdcc.discharge_scale, k, 1'b1);
                check_range($sformatf("%0d + %0d IDIS margin below, 0.1 %%", i, k), longint'(10 * low_margin), 40, 130);
                check_range($sformatf("%0d + %0d IDIS margin above, 0.1 %%", i, k), longint'(10 * high_margin), 40, 130);
                worst_margin = low_margin < worst_margin ? low_margin : worst_margin;
                worst_margin = high_margin < worst_margin ? high_margin : worst_margin;
                worst_cycles = cycles > worst_cycles ? cycles : worst_cycles;
                worst_readings = readings > worst_readings ? readings : worst_readings;
            end
        $display("trim: at most %0d readings and %0d REF cycles, least margin %0.2f %%",
                 worst_readings, worst_cycles, worst_margin);
        check_range("most readings in a trim", worst_readings, 10, 17);
        check_range("longest trim in REF cycles", worst_cycles, 60, 200);

        // Windows that the saturating count reaches only from far away
        fdcc.charge_scale = 60000.0;
        fdcc.discharge_scale = 400000.0;
        hold_fdcc();
        run_trim(8, 9);
        check("windows at both ends of the DAC", outcome, 4'b1000);
        repeat (8) @(posedge ref_clk);
        #1;
        check("low-current window count", i_count, 8);
        check("high-current window count", k_count, 9);

        // A window beyond the top of the DAC
        fdcc.charge_scale = 190000.0;
        fdcc.discharge_scale = 560000.0;
        run_trim(10, 10);
        check("window above the DAC", outcome, 4'b0010);

        // A window below the lowest coarse code
        fdcc.discharge_scale = 250000.0;
        fdcc.charge_scale = 25000.0;
        run_trim(7, 7);
        check("window below the DAC", outcome, 4'b0010);

        // IREF absent: no FB at all
        fdcc.charge_scale = 190000.0;
        fdcc.iref = 0.0;
        hold_fdcc();
        run_trim(10, 10);
        check("IREF absent", outcome, 4'b0100);
        // Two cycles to clear the searches, one more if that moved the codes, then the timeout
        check_range("IREF absent after the FB timeout", cycles, 64 + 2, 64 + 3);
        fdcc.iref = 1.0;

        // Counts that never agree twice
        hold_fdcc();
        garble = 1'b1;
        run_trim(10, 10);
        check("garbled count", outcome, 4'b0001);
        garble = 1'b0;

        // A window narrower than a fine step: the count jumps over 9, every attempt
        fdcc.skip_count = 9;
        hold_fdcc();
        run_trim(9, 10);
        check("count that skips the target", outcome, 4'b0001);
        check_range("three attempts before giving up", cycles, 150, 900);
        fdcc.skip_count = 0;

        // And a good trim afterwards
        hold_fdcc();
        run_trim(9, 8);
        check("trim after failures", outcome, 4'b1000);

        summary();
    end

endmodule
