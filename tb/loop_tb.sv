`timescale 1ps/1fs

// Self-checking testbench of the loop filter, the lock detector and loop_core

module loop_tb;

    localparam int PERIOD = 4000;

    logic ref_clk = 1'b0;
    logic running = 1'b1;
    int passed = 0;
    int failed = 0;

    initial
        while (running)
            #(PERIOD / 2) ref_clk = ~ref_clk;

    // Loop filter
    logic filter_rst_n = 1'b0;
    logic [47:0] q = '0;
    logic [11:0] gain = '0;
    logic [7:0] alpha = '0;
    logic [7:0] beta = '0;
    logic [8:0] preset = 9'd256;
    logic load = 1'b0;
    logic hold = 1'b0;
    logic [5:0] position;
    logic signed [6:0] sample_error;
    logic signed [6:0] half_error;
    logic signed [6:0] error;
    logic [8:0] fine;
    logic sat_high, sat_low;

    loop_filter filter (
        .ref_clk(ref_clk),
        .rst_n(filter_rst_n),
        .q(q),
        .gain(gain),
        .alpha(alpha),
        .beta(beta),
        .preset(preset),
        .load(load),
        .hold(hold),
        .position(position),
        .sample_error(sample_error),
        .half_error(half_error),
        .error(error),
        .fine(fine),
        .sat_high(sat_high),
        .sat_low(sat_low)
    );

    // Lock detector
    logic detector_rst_n = 1'b0;
    logic clear = 1'b0;
    logic [5:0] lock_position = 6'd24;
    logic signed [6:0] lock_error = '0;
    logic signed [6:0] lock_half_error = -7'sd1;
    logic [8:0] lock_fine = 9'd256;
    logic [7:0] lock_count = 8'd10;
    logic [5:0] half_period = 6'd14;
    logic locked;
    logic [1:0] loss_cause;

    lock_detect detector (
        .ref_clk(ref_clk),
        .rst_n(detector_rst_n),
        .clear(clear),
        .position(lock_position),
        .sample_error(lock_error),
        .half_error(lock_half_error),
        .fine(lock_fine),
        .lock_count(lock_count),
        .half_period(half_period),
        .locked(locked),
        .loss_cause(loss_cause)
    );

    // Whole core, checked through its packed vectors
    logic [49:0] core_in = '0;
    wire [18:0] core_out;

    loop_core #(
        .G(12'd384),
        .ALPHA(8'd192),
        .BETA(8'd0),
        .ALPHA_SHIFT(3'd0),
        .BETA_SHIFT(3'd0),
        .FINE_PRESET(9'd300),
        .LOCK_COUNT(8'd4)
    ) core (
        .in(core_in),
        .out(core_out)
    );

    // The same core with half the proportional gain once locked, and twice that until then
    wire [18:0] gear_out;

    loop_core #(
        .G(12'd384),
        .ALPHA(8'd96),
        .BETA(8'd0),
        .ALPHA_SHIFT(3'd1),
        .BETA_SHIFT(3'd0),
        .FINE_PRESET(9'd300),
        .LOCK_COUNT(8'd4)
    ) gear_core (
        .in(core_in),
        .out(gear_out)
    );

    // A second core with the largest gains reaches both rails
    wire [18:0] rail_out;

    loop_core #(
        .G(12'd4095),
        .ALPHA(8'd255),
        .BETA(8'd0),
        .ALPHA_SHIFT(3'd0),
        .BETA_SHIFT(3'd0)
    ) rail_core (
        .in(core_in),
        .out(rail_out)
    );

    always @(ref_clk)
        core_in[48] = ref_clk;

    task automatic check(input string name, input logic signed [63:0] got, input logic signed [63:0] want);
        if (got === want) begin
            passed++;
            $display("PASS %s: %0d", name, got);
        end else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d", name, got, want);
        end
    endtask

    // A dithered update floors the exact sum plus up to one code, so it reads either side of it
    task automatic check_dithered(input string name, input logic signed [63:0] got, input real exact);
        longint low, high;
        low = longint'($floor(exact));
        high = longint'($ceil(exact));
        if (got === low || got === high) begin
            passed++;
            $display("PASS %s: %0d", name, got);
        end else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d or %0d", name, got, low, high);
        end
    endtask

    function automatic logic [47:0] thermometer(input int ones);
        return ones >= 48 ? '1 : (48'd1 << ones) - 48'd1;
    endfunction

    logic [47:0] word;
    logic signed [63:0] frozen;
    int upper;
    int holds;

    // Every task below starts and ends just after a REF rising edge, where the TDC
    // would update Q.
    task automatic sample(input logic [47:0] word);
        q = word;
        @(posedge ref_clk) #1;
    endtask

    task automatic apply_ones(input int ones);
        sample(thermometer(ones));
    endtask

    task automatic restart(input logic [11:0] new_gain, input logic [7:0] new_alpha,
                           input logic [7:0] new_beta, input logic [8:0] new_preset);
        gain = new_gain;
        alpha = new_alpha;
        beta = new_beta;
        preset = new_preset;
        load = 1'b1;
        sample(thermometer(24));
        load = 1'b0;
    endtask

    // value is the integer error p - 24, so the half-code error is 2 value - 1
    task automatic observe(input int value, input logic [8:0] fine_code);
        lock_error = 7'(value);
        lock_half_error = 7'(2 * value - 1);
        lock_position = 6'(24 + value);
        lock_fine = fine_code;
        @(posedge ref_clk) #1;
    endtask

    task automatic observe_position(input int ones);
        lock_error = 7'(ones - 24);
        lock_half_error = 7'(2 * ones - 49);
        lock_position = 6'(ones);
        lock_fine = 9'd256;
        @(posedge ref_clk) #1;
    endtask

    // One update with the integral step or its hold predicted from the filter's own registers
    task automatic apply_checking_windup(input int ones, input string name);
        logic signed [63:0] held_integral, integral_step;
        logic pushing;
        held_integral = filter.integral;
        pushing = (filter.sat_high && filter.last_error > 0) || (filter.sat_low && filter.last_error < 0);
        integral_step = pushing ? 64'sd0 : 64'(filter.last_error) * $signed({1'b0, filter.ki});
        holds += pushing;
        apply_ones(ones);
        check(name, filter.integral, held_integral + integral_step);
    endtask

    task automatic check_range_int(input string name, input int got, input int low, input int high);
        if (got >= low && got <= high) begin
            passed++;
            $display("PASS %s: %0d", name, got);
        end else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d to %0d", name, got, low, high);
        end
    endtask

    task automatic good_run(input int count);
        repeat (count)
            observe(0, 9'd256);
    endtask

    task automatic core_sample(input int ones);
        core_in[47:0] = thermometer(ones);
        @(posedge ref_clk) #1;
    endtask


    initial begin
        repeat (2) @(posedge ref_clk);
        #1;
        filter_rst_n = 1'b1;
        detector_rst_n = 1'b1;

        // Decode with bubbles, and the half-code error about the edge between codes 24 and 25
        restart(12'd256, 8'd0, 8'd0, 9'd256);
        sample(thermometer(30));
        check("decode clean 30 ones", error, 6);
        check("half-code error of 30 ones", half_error, 11);
        word = thermometer(31);
        word[27] = 1'b0;
        sample(word);
        check("decode 30 ones, one bubble", error, 6);
        word = thermometer(32);
        word[26] = 1'b0;
        word[29] = 1'b0;
        sample(word);
        check("decode 30 ones, two bubbles", error, 6);
        word = thermometer(19);
        word[15] = 1'b0;
        sample(word);
        check("decode 18 ones, one bubble", error, -6);
        sample(thermometer(24));
        check("half-code error of 24 ones", half_error, -1);
        sample(thermometer(25));
        check("half-code error of 25 ones", half_error, 1);
        sample('0);
        check("decode all zeros", error, -24);
        check("position all zeros", position, 0);
        check("half-code error all zeros", half_error, -49);
        sample('1);
        check("decode all ones", error, 24);
        check("position all ones", position, 48);
        check("half-code error all ones", half_error, 47);

        // Proportional step, G = 1.5 and alpha = 0.75, 0.5625 code a half code, latency one REF
        // cycle. The first update after a load is undithered, so it floors exactly.
        restart(12'd384, 8'd192, 8'd0, 9'd256);
        q = thermometer(29);
        #(PERIOD - 20);
        check("fine before the decoding edge", fine, 256);
        @(posedge ref_clk) #1;
        check("fine step for e = +9", fine, 261);
        restart(12'd384, 8'd192, 8'd0, 9'd256);
        apply_ones(19);
        check("fine step for e = -11", fine, 249);

        // Floor, not rounding, G = 1 and alpha = 0.5, 0.25 code a half code
        restart(12'd256, 8'd128, 8'd0, 9'd256);
        apply_ones(30);
        check("floor of +2.75", fine, 258);
        restart(12'd256, 8'd128, 8'd0, 9'd256);
        apply_ones(19);
        check("floor of -2.75", fine, 253);

        // Dither on the later updates: +2.75 codes reads 259 for three dither values in four
        upper = 0;
        restart(12'd256, 8'd128, 8'd0, 9'd256);
        apply_ones(30);
        for (int i = 0; i < 64; i++) begin
            apply_ones(30);
            check_dithered($sformatf("dithered +2.75, update %0d", i + 2), fine, 258.75);
            upper += fine == 9'd259;
        end
        check_range_int("updates reading 259 in 64, 48 expected", upper, 40, 56);

        // Integrator alone, G = 2 and beta = 1/32, 9/32 code a sample one update after the sample
        restart(12'd512, 8'd0, 8'd128, 9'd256);
        apply_ones(29);
        check("integrate e = +9, update 1", fine, 256);
        for (int i = 2; i <= 8; i++) begin
            apply_ones(29);
            check_dithered($sformatf("integrate e = +9, update %0d", i), fine, 256.0 + (i - 1) * 9.0 / 32.0);
        end
        check("integral after 8 samples of +9", filter.integral, 64'sd7 * 9 * 65536);
        restart(12'd512, 8'd0, 8'd128, 9'd256);
        apply_ones(20);
        check("integrate e = -9, update 1", fine, 256);
        for (int i = 2; i <= 8; i++) begin
            apply_ones(20);
            check_dithered($sformatf("integrate e = -9, update %0d", i), fine, 256.0 - (i - 1) * 9.0 / 32.0);
        end

        // Smallest integrator step, G = 1/256 and beta = 1/4096
        restart(12'd1, 8'd0, 8'd1, 9'd256);
        apply_ones(25);
        apply_ones(24);
        check("integral after one LSB step", filter.integral, 1);
        apply_ones(24);
        apply_ones(24);
        check("integral after two negative LSB steps", filter.integral, -1);

        // Both paths, G = 3, alpha = 0.375, beta = 1/32
        restart(12'd768, 8'd96, 8'd128, 9'd256);
        apply_ones(29);
        check("PI e = +9, update 1", fine, 261);
        for (int i = 2; i <= 5; i++) begin
            apply_ones(29);
            check_dithered($sformatf("PI e = +9, update %0d", i), fine, 261.0625 + (i - 1) * 0.421875);
        end

        // High rail, G = 8, alpha = 0.5, beta = 1/32: 2 codes and 1/8 code a half code. The
        // integrator holds while the last update clipped and the last sample pushed further.
        restart(12'd2048, 8'd128, 8'd128, 9'd500);
        repeat (4)
            apply_ones(30);
        check("high rail fine", fine, 511);
        check("high rail sat_high", sat_high, 1);
        check("high rail sat_low", sat_low, 0);
        check("high rail integral held", filter.integral, 0);
        apply_ones(19);
        check("leaving high rail", fine, 478);
        check("sat_high cleared", sat_high, 0);
        check("integral still held on leaving", filter.integral, 0);
        apply_ones(19);
        check_dithered("integrating after high rail", fine, 476.625);

        // Low rail
        restart(12'd2048, 8'd128, 8'd128, 9'd10);
        repeat (4)
            apply_ones(19);
        check("low rail fine", fine, 0);
        check("low rail sat_low", sat_low, 1);
        check("low rail sat_high", sat_high, 0);
        check("low rail integral held", filter.integral, 0);
        apply_ones(30);
        check("leaving low rail", fine, 32);
        check("sat_low cleared", sat_low, 0);

        // Codes 511 and 0 themselves are not clipped
        restart(12'd2048, 8'd128, 8'd0, 9'd501);
        apply_ones(27);
        check("reach 511", fine, 511);
        check("511 is not clipped", sat_high, 0);
        restart(12'd2048, 8'd128, 8'd0, 9'd10);
        apply_ones(22);
        check("reach 0", fine, 0);
        check("0 is not clipped", sat_low, 0);

        // The integrator runs into the high rail and leaves it once the error turns, G = 8 and
        // beta = 1/32, 7/8 code a sample. Near the rail the dither decides which updates clip, so
        // every update is checked against the rule: the step is dropped exactly when the update
        // before clipped and the sample before pushed further.
        restart(12'd2048, 8'd0, 8'd128, 9'd504);
        for (int i = 1; i <= 8; i++) begin
            apply_ones(28);
            check_dithered($sformatf("integrator towards the high rail, update %0d", i), fine,
                           i == 1 ? 504.0 : 504.0 + (i - 1) * 0.875);
        end
        holds = 0;
        for (int i = 9; i <= 16; i++)
            apply_checking_windup(28, $sformatf("integrator at the high rail, update %0d", i));
        check("integrator at the rail", fine, 511);
        check_range_int("updates with the step dropped at the rail", holds, 3, 8);
        for (int i = 17; i <= 24; i++)
            apply_checking_windup(23, $sformatf("integrator leaving the high rail, update %0d", i));
        check_range_int("FINE after leaving the rail", fine, 500, 510);

        // Hold and load, G = 8, alpha = 0.5, beta = 1/32
        restart(12'd2048, 8'd128, 8'd128, 9'd256);
        apply_ones(28);
        check("before hold, update 1", fine, 270);
        apply_ones(28);
        check_dithered("before hold, update 2", fine, 270.875);
        frozen = fine;
        hold = 1'b1;
        apply_ones(27);
        apply_ones(27);
        check("hold freezes fine", fine, frozen);
        check("hold freezes the integral", filter.integral, 64'sd7 * 262144);
        check("error updates during hold", error, 3);
        hold = 1'b0;
        apply_ones(28);
        check_dithered("after hold", fine, 271.75);
        preset = 9'd300;
        load = 1'b1;
        hold = 1'b1;
        apply_ones(28);
        check("load wins over hold", fine, 300);
        check("load clears the integral", filter.integral, 0);
        load = 1'b0;
        hold = 1'b0;
        apply_ones(28);
        check("first step after load", fine, 314);

        // Lock after exactly lock_count good samples
        clear = 1'b1;
        observe(0, 9'd256);
        clear = 1'b0;
        for (int i = 1; i <= 9; i++)
            observe(i % 2 ? 5 : -4, 9'd256);
        check("not locked after 9 of 10", locked, 0);
        observe(0, 9'd256);
        check("locked after 10 of 10", locked, 1);
        check("no loss cause yet", loss_cause, 0);
        observe(8, 9'd256);
        check("lock held through a large error", locked, 1);

        // Count restarts on a bad sample, either side of the window of +-4.5 codes about the edge
        clear = 1'b1;
        observe(0, 9'd256);
        clear = 1'b0;
        check("clear drops lock", locked, 0);
        good_run(5);
        observe(6, 9'd256);
        good_run(9);
        check("not locked 9 after a bad sample above", locked, 0);
        good_run(1);
        check("locked 10 after a bad sample above", locked, 1);
        clear = 1'b1;
        observe(0, 9'd256);
        clear = 1'b0;
        good_run(5);
        observe(-5, 9'd256);
        good_run(9);
        check("not locked 9 after a bad sample below", locked, 0);
        good_run(1);
        check("locked 10 after a bad sample below", locked, 1);

        // Loss on saturated samples
        half_period = 6'd63;
        repeat (3)
            observe_position(48);
        check("locked after 3 saturated", locked, 1);
        observe_position(48);
        check("lost after 4 saturated", locked, 0);
        check("cause saturated", loss_cause, 1);
        good_run(9);
        check("relock needs the full count", locked, 0);
        good_run(1);
        check("relocked", locked, 1);
        observe_position(0);
        observe_position(0);
        observe_position(48);
        observe_position(0);
        check("lost after 4 saturated on either side", locked, 0);
        half_period = 6'd14;

        // Loss on a phase jump
        good_run(10);
        observe(2, 9'd256);
        observe(-12, 9'd256);
        check("jump of 14 keeps lock", locked, 1);
        observe(3, 9'd256);
        check("jump of 15 loses lock", locked, 0);
        check("cause jump", loss_cause, 2);

        // Loss near a FINE rail
        good_run(10);
        observe(0, 9'd32);
        check("FINE 32 keeps lock", locked, 1);
        observe(0, 9'd31);
        check("FINE 31 loses lock", locked, 0);
        check("cause low rail", loss_cause, 3);
        good_run(10);
        observe(0, 9'd479);
        check("FINE 479 keeps lock", locked, 1);
        observe(0, 9'd480);
        check("FINE 480 loses lock", locked, 0);
        check("cause high rail", loss_cause, 3);

        // An event before lock restarts the count but leaves the cause
        good_run(10);
        observe(-12, 9'd256);
        observe(3, 9'd256);
        check("cause jump again", loss_cause, 2);
        good_run(5);
        observe(0, 9'd20);
        good_run(9);
        check("rail event restarts the count", locked, 0);
        check("cause kept while unlocked", loss_cause, 2);
        good_run(1);
        check("locked after the restarted count", locked, 1);

        // No jump check on the first sample after clear
        half_period = 6'd2;
        clear = 1'b1;
        observe(0, 9'd256);
        clear = 1'b0;
        repeat (9)
            observe(4, 9'd256);
        check("not locked 9 after clear", locked, 0);
        observe(4, 9'd256);
        check("locked 10 after clear", locked, 1);
        half_period = 6'd14;

        // loop_core: reset, port order and latency. The gain products start at 0, so the first
        // update after reset holds the preset, and the next one has the first dither, 0xE4.
        core_in[49] = 1'b0;
        core_sample(29);
        core_in[49] = 1'b1;
        core_sample(29);
        check("core fine while reset syncs", core_out[8:0], 300);
        core_sample(29);
        check("core fine at reset release", core_out[8:0], 300);
        core_sample(29);
        check("core fine at the first update", core_out[8:0], 300);
        core_sample(29);
        check("core fine one cycle later", core_out[8:0], 305);
        check("gear core fine before lock", gear_out[8:0], 305);
        check("core error field", $signed(core_out[15:9]), 5);
        check("core locked bit", core_out[18], 0);
        core_sample(19);
        check("core negative error field", core_out[15:9], 7'b1111011);
        check("core fine for e = -11", core_out[8:0], 294);
        check("gear core fine for e = -11 before lock", gear_out[8:0], 294);
        for (int i = 1; i <= 4; i++) begin
            core_sample(26);
            check($sformatf("core lock bit, good sample %0d of 4", i), core_out[18], i == 4);
        end

        // The gear's gain products are registered, so the tracking pair acts one update after lock
        core_sample(26);
        core_sample(26);
        check_dithered("core fine for e = +3", core_out[8:0], 301.6875);
        check_dithered("gear core fine for e = +3 after lock", gear_out[8:0], 300.84375);
        core_sample(48);
        check("core lock lost on a jump", core_out[18], 0);
        check("core clip bits high", rail_out[17:16], 2'b10);
        check("core fine at the high rail", rail_out[8:0], 511);
        core_sample(0);
        check("core clip bits low", rail_out[17:16], 2'b01);
        check("core fine at the low rail", rail_out[8:0], 0);

        $display("%0d passed, %0d failed", passed, failed);
        running = 1'b0;
        if (failed > 0)
            $stop;
    end

endmodule
