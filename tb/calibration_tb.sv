`timescale 1ps/1fs

// Self-checking testbench of the frequency lock and the TDC normalisation with made-up counts
// and snapshots

module calibration_tb;

    localparam int PERIOD = 4000;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // Frequency lock with a counter model
    logic lock_enable = 1'b0;
    logic [9:0] target = 10'd640;
    logic count_done;
    logic [11:0] count;
    logic count_start;
    logic [8:0] lock_fine, fll_code;
    logic [13:0] k_count;
    logic [6:0] offset;
    logic lock_done, lock_failed;

    // TDC normalisation
    logic norm_enable = 1'b0;
    logic [47:0] word = '0;
    logic [8:0] norm_fine;
    logic [12:0] period;
    logic [11:0] gain;
    logic [5:0] half_period;
    logic norm_done, norm_failed;

    // Shared divider
    logic lock_divide, norm_divide;
    logic [31:0] lock_numerator, norm_numerator;
    logic [27:0] lock_denominator, norm_denominator;
    logic [3:0] lock_bits, norm_bits;
    logic divide_done, divide_overflow;
    logic [12:0] quotient;

    frequency_lock frequency (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(lock_enable),
        .target(target),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .divide_done(divide_done),
        .divide_overflow(divide_overflow),
        .quotient(quotient),
        .divide_start(lock_divide),
        .numerator(lock_numerator),
        .denominator(lock_denominator),
        .bits(lock_bits),
        .fine(lock_fine),
        .fll_code(fll_code),
        .k_count(k_count),
        .offset(offset),
        .done(lock_done),
        .failed(lock_failed)
    );

    tdc_norm normalisation (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .enable(norm_enable),
        .word(word),
        .fll_code(fll_code),
        .offset(offset),
        .k_count(k_count),
        .divide_done(divide_done),
        .divide_overflow(divide_overflow),
        .quotient(quotient),
        .divide_start(norm_divide),
        .numerator(norm_numerator),
        .denominator(norm_denominator),
        .bits(norm_bits),
        .fine(norm_fine),
        .period(period),
        .gain(gain),
        .half_period(half_period),
        .done(norm_done),
        .failed(norm_failed)
    );

    serial_divide divider (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(lock_divide | norm_divide),
        .numerator(lock_enable ? lock_numerator : norm_numerator),
        .denominator(lock_enable ? lock_denominator : norm_denominator),
        .bits(lock_enable ? lock_bits : norm_bits),
        .busy(),
        .done(divide_done),
        .overflow(divide_overflow),
        .quotient(quotient)
    );

    // Count at /4 over 128 cycles: a period linear in FINE, as the DCO's nearly is
    real f_mid = 5.0e9;
    real span = 0.12;
    real bend = 0.0;

    function automatic real dco_frequency(input int code);
        real x;
        x = (code - 256.0) / 512.0;
        return f_mid / (1.0 + span * x + bend * x * x);
    endfunction

    function automatic int fine_count(input int code);
        return int'($floor(dco_frequency(code) * 128.0 * 4.0e-9 / 4.0 + 0.37));
    endfunction

    plant_counter #(
        .LATENCY(133)
    ) counter (
        .ref_clk(ref_clk),
        .start(count_start),
        .value(12'(fine_count(lock_fine))),
        .done(count_done),
        .count(count)
    );

    // K_dco at a code as the logic gives it: counts over 384 codes, Q12.2
    function automatic real local_count(input int code);
        return 4.0 * 384.0 * (dco_frequency(code) - dco_frequency(code + 1)) / 7.8125e6;
    endfunction

    // Outcome 1 done, 2 failed, 0 neither within the limit
    task automatic run_lock(output int outcome);
        int cycles;
        counter.made = 0;
        lock_enable = 1'b1;
        cycles = 0;
        while (!lock_done && !lock_failed && cycles < 2000) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        outcome = lock_done ? 1 : lock_failed ? 2 : 0;
        lock_enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    // The DCO at the FLL code must be within one count (7.8125 MHz) of the target
    task automatic expect_lock(input string name, input int goal);
        int outcome;
        real bend_error;
        target = 10'(goal);
        run_lock(outcome);
        check({name, ": done"}, outcome, 1);
        check_range({name, ": frequency error in kHz"}, longint'((dco_frequency(fll_code) - goal * 7.8125e6) / 1.0e3),
                    -7812, 7812);
        // K_dco is the chord's, made local for a period linear in FINE. A bend of the period
        // adds its own slope error, 2 bend x / span at x = (FINE - 256) / 512.
        bend_error = 1000.0 * 2.0 * bend * $abs(fll_code - 256.0) / 512.0 / span;
        check_range({name, ": K_dco at the FLL code within 5 % and the bend, per mille"},
                    longint'(1000.0 * k_count / local_count(fll_code)), longint'(950 - bend_error),
                    longint'(1050 + bend_error));
        check({name, ": offset"}, offset, (4129 + k_count - 1) / k_count);
        check({name, ": three counts"}, counter.made, 3);
    endtask

    // Snapshots of a square wave of P stages walking by a step a snapshot
    real stages = 28.6;
    real duty = 0.5;
    real walk = 0.37;
    real phase = 0.0;

    always @(posedge ref_clk) begin
        phase = phase + walk;
        for (int j = 0; j < 48; j++)
            word[j] <= ((phase + j) / stages - $floor((phase + j) / stages)) < duty;
    end

    task automatic run_norm(output logic ok);
        int cycles;
        norm_enable = 1'b1;
        cycles = 0;
        while (!norm_done && !norm_failed && cycles < 500) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        ok = norm_done;
        norm_enable = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    task automatic expect_period(input string name, input real p, input real high_fraction, input real step);
        logic ok;
        real want;
        stages = p;
        duty = high_fraction;
        walk = step;
        run_norm(ok);
        check({name, ": done"}, ok, 1);
        check_range({name, ": P within 1 %, Q7.6"}, period, longint'(64.0 * p * 0.99), longint'(64.0 * p * 1.01) + 1);
        want = 3.0 * 2.0 ** 28 / ($itor(period) * $itor(k_count));
        check({name, ": G rounded from P and c"}, gain, longint'($floor(want + 0.5)));
        check({name, ": half period"}, half_period, period >> 7);
    endtask

    logic ok;
    int outcome;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Targets across the band, a bent curve and another centre
        expect_lock("N = 20 at mid band", 640);
        expect_lock("N = 20, 2 % low", 627);
        expect_lock("N = 20, 4 % high", 666);
        bend = 0.03;
        expect_lock("bent tuning curve", 650);
        bend = 0.0;
        f_mid = 3.5e9;
        span = 0.10;
        expect_lock("N = 14 at 3.5 GHz", 448);

        // Each TDCNORM offset is 20 MHz or a little more, and steps away from the nearer rail
        check_range("offset of 20 to 24 MHz, kHz", longint'(offset * 7812.5 * local_count(fll_code) / 1536.0), 20000, 24000);
        norm_enable = 1'b1;
        @(posedge ref_clk) #1;
        @(posedge ref_clk) #1;
        check("snapshots FINE above a low FLL code", norm_fine, fll_code < 256 ? fll_code + offset : fll_code - offset);
        norm_enable = 1'b0;
        @(posedge ref_clk) #1;

        // No lock: K_dco of the wrong sign, too small, or a target off the FINE range
        f_mid = 5.0e9;
        span = -0.12;
        target = 10'd640;
        run_lock(outcome);
        check("K_dco with the wrong sign fails", outcome, 2);
        check("K_dco with the wrong sign: two counts", counter.made, 2);
        span = 0.03;
        run_lock(outcome);
        check("K_dco of 14 counts fails", outcome, 2);
        span = 0.12;
        target = 10'd690;
        run_lock(outcome);
        check("target 8 % above mid FINE fails", outcome, 2);
        target = 10'd600;
        run_lock(outcome);
        check("target 6 % below mid FINE fails", outcome, 2);
        target = 10'd640;
        run_lock(outcome);
        check("lock again", outcome, 1);

        // Normalisation: even and uneven duty, a long and a short period
        expect_period("P = 28.6, even duty", 28.6, 0.5, 0.37);
        expect_period("P = 20.0, 40 % high", 20.0, 0.4, 0.23);
        expect_period("P = 44.0, 55 % high", 44.0, 0.55, 0.71);
        expect_period("P = 52.0 at N = 14 ff", 52.0, 0.5, 0.83);

        // Too few whole runs: a period longer than the chain
        stages = 120.0;
        run_norm(ok);
        check("period longer than the chain fails", ok, 0);

        // Too few whole runs of one polarity: the high runs fill the chain
        stages = 60.0;
        duty = 0.85;
        walk = 0.9;
        run_norm(ok);
        check("no whole high runs fails", ok, 0);

        // G beyond Q4.8: a DCO barely above the K_dco minimum and a period of 10 stages
        span = 0.055;
        target = 10'd640;
        run_lock(outcome);
        check("lock with a small K_dco", outcome, 1);
        check_range("K_dco count just above the minimum, Q12.2", k_count, 4 * 24, 4 * 30);
        stages = 10.0;
        duty = 0.5;
        walk = 0.37;
        run_norm(ok);
        check("G of 47 fails", ok, 0);
        check("G of 47 fails after P", period, 640);

        summary();
    end

endmodule
