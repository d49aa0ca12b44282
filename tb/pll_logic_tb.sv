`timescale 1ps/1fs

// Self-checking testbench of the whole logic around the behavioural plant: cold starts, register
// writes, loss of lock and every FAIL cause

module pll_logic_tb;

    localparam int PERIOD = 4000;
    localparam int LIMIT = 2500;

    import logic_states::*;
    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic driving = 1'b1;
    logic bus_write = 1'b0;
    logic [3:0] bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic [15:0] bus_read_data;
    logic dco_en, tdc_sel, prescale_en, div8, fdcc_rst, cnt_en, out_en, locked, fail;
    logic [4:0] band;
    logic [8:0] fine;
    logic [12:0] ichg, idis;
    logic [3:0] state, cause;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    logic_on_plant bench (.*);

    // The output gate may open only in LOCKED
    int early_output = 0;

    always @(posedge ref_clk)
        if (out_en === 1'b1 && state !== LOCKED)
            early_output++;

    // Bus
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        bus_address = address;
        bus_write_data = data;
        bus_write = 1'b1;
        @(posedge ref_clk) #1;
        bus_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        bus_address = address;
        @(posedge ref_clk) #1;
        data = bus_read_data;
    endtask

    function automatic logic [15:0] modulus(input int i, input int k);
        return 16'((i + k) | (i << 5) | (k << 9));
    endfunction

    // Runs until LOCKED or FAIL and returns the REF cycles taken
    task automatic settle(output int cycles);
        cycles = 0;
        while (state != LOCKED && state != FAIL && cycles < LIMIT) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
    endtask

    task automatic write_and_settle(input logic [15:0] data, output int cycles);
        write_register(4'd0, data);
        @(posedge ref_clk) #1;
        settle(cycles);
        cycles++;
    endtask

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
    endtask

    task automatic restart_from_reset(output int cycles);
        reset_logic();
        settle(cycles);
    endtask

    // Waits for a state, failing the check after LIMIT cycles
    task automatic wait_for(input logic [3:0] wanted);
        int cycles;
        cycles = 0;
        while (state != wanted && state != FAIL && cycles < LIMIT) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        check($sformatf("state %0d reached", wanted), state, wanted);
    endtask

    task automatic start_until_align();
        reset_logic();
        wait_for(ALIGN);
    endtask

    // The plant's own loop gain at the present codes, t_inv / (T_dco K_dco T_ref), in Q4.8
    function automatic real true_gain();
        real period, slope;
        period = bench.dco.period_ps(band, fine);
        slope = 1.0e12 / period - 1.0e12 / bench.dco.period_ps(band, fine + 9'd1);
        return 256.0 * bench.tdc.stage / (period * slope * PERIOD * 1.0e-12);
    endfunction

    // A locked loop: right counts, FINE in the middle half, G near the plant's
    task automatic expect_lock(input string name, input int i, input int k, input int cycles);
        logic [15:0] value;
        check({name, ": locked"}, state, LOCKED);
        check({name, ": out_en"}, out_en, 1);
        $display("%s: locked %0.2f us after the start", name, cycles * PERIOD * 1.0e-6);
        check_range({name, ": lock time in ns"}, cycles * PERIOD / 1000, 1000, 6000);
        repeat (50) @(posedge ref_clk);
        #1;
        check({name, ": still locked"}, state, LOCKED);
        check({name, ": charge phase"}, bench.fdcc.charge_length, i);
        check({name, ": discharge phase"}, bench.fdcc.discharge_length, k);
        check_range({name, ": FINE in the middle half"}, fine, 128, 383);
        read_register(4'd13, value);
        check_range({name, ": G within 3 % of the plant's, per mille"},
                    longint'(1000.0 * value / true_gain()), 970, 1030);
    endtask

    task automatic expect_fail(input string name, input int reason);
        check({name, ": FAIL"}, state, FAIL);
        check({name, ": cause"}, cause, reason);
        check({name, ": fail output"}, fail, 1);
        check({name, ": output gated"}, out_en, 0);
        check({name, ": DCO off"}, dco_en, 0);
    endtask

    int cycles;
    int track_error;
    logic [15:0] value;
    logic [8:0] fine_before;
    logic [12:0] ichg_before;

    // Cycle of each state's entry, printed for the cold start
    int entered [16];
    logic [3:0] previous_state = '0;
    int cycle_count = 0;

    always @(posedge ref_clk) begin
        cycle_count++;
        if (state != previous_state)
            entered[state] = cycle_count;
        previous_state = state;
    end

    task automatic print_timeline();
        string names [9] = '{"RESET", "START", "BAND", "FLL", "TDCNORM", "TRIM", "ALIGN", "TRACK", "LOCKED"};
        for (int s = 1; s < 8; s++)
            $display("  %-8s %6.3f us", names[s], (entered[s + 1] - entered[s]) * PERIOD * 1.0e-6);
    endtask

    // Half-code error of the first TDC sample in TRACK
    always @(posedge ref_clk)
        if (state == ALIGN && bench.dut.load)
            track_error <= 999;
        else if (state == TRACK && track_error == 999)
            track_error <= bench.dut.half_error;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Cold start at the reset split, 10 + 10
        settle(cycles);
        expect_lock("cold start 20 = 10 + 10", 10, 10, cycles);
        print_timeline();
        check_range("first TRACK sample within 2.5 codes of the set point, in half codes", track_error, -5, 5);
        check("no early output", early_output, 0);

        // N alone, or an illegal split, is refused and changes nothing
        fine_before = fine;
        ichg_before = ichg;
        write_register(4'd0, 16'd14 | (16'd10 << 5) | (16'd10 << 9));
        write_register(4'd0, modulus(6, 8));
        write_register(4'd0, modulus(11, 9));
        repeat (2) @(posedge ref_clk);
        #1;
        check("refused writes keep LOCKED", state, LOCKED);
        check("refused writes keep ICHG", ichg, ichg_before);
        check_range("refused writes keep FINE", fine, fine_before - 4, fine_before + 4);
        read_register(4'd0, value);
        check("modulus register kept", value, modulus(10, 10));
        read_register(4'd8, value);
        check("refused bit set", value[10], 1);
        write_register(4'd8, 16'h0400);
        read_register(4'd8, value);
        check("refused bit cleared", value[10], 0);

        // A legal split restarts from BAND with the output gated, one cycle after the write
        write_register(4'd0, modulus(7, 7));
        @(posedge ref_clk) #1;
        check("restart gates the output", out_en, 0);
        check("restart enters BAND", state, BAND);
        settle(cycles);
        expect_lock("restart 14 = 7 + 7", 7, 7, cycles + 1);
        write_and_settle(modulus(7, 10), cycles);
        expect_lock("restart 17 = 7 + 10", 7, 10, cycles);
        write_and_settle(modulus(10, 7), cycles);
        expect_lock("restart 17 = 10 + 7", 10, 7, cycles);

        // A new split in the middle of the band search, and in the middle of a count in FLL
        write_register(4'd0, modulus(7, 7));
        repeat (100) @(posedge ref_clk);
        #1 check("still in BAND", state, BAND);
        write_and_settle(modulus(10, 9), cycles);
        expect_lock("19 = 10 + 9 written during BAND", 10, 9, cycles);
        write_register(4'd0, modulus(7, 7));
        wait_for(FLL);
        repeat (60) @(posedge ref_clk);
        #1;
        write_and_settle(modulus(9, 10), cycles);
        expect_lock("19 = 9 + 10 written during FLL", 9, 10, cycles);

        // A TDC jump loses lock, gates the output at once and re-acquires
        write_and_settle(modulus(10, 10), cycles);
        expect_lock("before the jump", 10, 10, cycles);
        bench.tdc.shift = 140.0;
        @(posedge ref_clk) #1;
        bench.tdc.shift = 0.0;
        repeat (2) @(posedge ref_clk);
        #1;
        check("jump: output gated", out_en, 0);
        check("jump: BAND again", state, BAND);
        settle(cycles);
        expect_lock("after the jump", 10, 10, cycles);
        read_register(4'd10, value);
        check("one re-acquisition counted", value[15:12], 1);

        // An FDCC miscount does the same
        bench.fdcc.shorten = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1;
        check("miscount: output gated", out_en, 0);
        settle(cycles);
        expect_lock("after the miscount", 10, 10, cycles);
        check("no early output through the restarts", early_output, 0);

        // Cause 10: the next loss is one too many
        write_register(4'd3, 16'h0240);
        bench.tdc.shift = 140.0;
        @(posedge ref_clk) #1;
        bench.tdc.shift = 0.0;
        repeat (4) @(posedge ref_clk);
        #1;
        expect_fail("lock lost beyond the limit", 10);

        // Cause 1: no prescaler clock
        bench.prescaler.dead = 1'b1;
        restart_from_reset(cycles);
        expect_fail("no prescaler clock", 1);
        bench.prescaler.dead = 1'b0;

        // Cause 2: every band too slow
        bench.dco.scale = 0.5;
        restart_from_reset(cycles);
        expect_fail("target above the top band", 2);
        bench.dco.scale = 1.0;

        // Cause 3: FINE hardly moves the DCO
        bench.dco.fine_span = 0.004;
        restart_from_reset(cycles);
        expect_fail("K_dco too small", 3);
        bench.dco.fine_span = 0.12;

        // Cause 4: a chain too short to hold a whole run
        bench.tdc.stage = 1.0;
        restart_from_reset(cycles);
        expect_fail("no whole runs", 4);
        bench.tdc.stage = 7.0;

        // Cause 5: IREF absent
        bench.fdcc.iref = 0.0;
        restart_from_reset(cycles);
        expect_fail("IREF absent", 5);
        bench.fdcc.iref = 1.0;

        // Cause 6: the charge window lies beyond the lowest DAC current
        bench.fdcc.charge_scale = 20000.0;
        restart_from_reset(cycles);
        expect_fail("window beyond the DAC", 6);
        bench.fdcc.charge_scale = 190000.0;

        // Cause 7: a count that jumps over the target on every attempt
        bench.fdcc.skip_count = 10;
        restart_from_reset(cycles);
        expect_fail("trim retries", 7);
        bench.fdcc.skip_count = 0;

        // Cause 8: FB never reaches the TDC
        start_until_align();
        bench.tdc.fb_cut = 1'b1;
        settle(cycles);
        expect_fail("FB never in range", 8);
        bench.tdc.fb_cut = 1'b0;

        // Cause 9: a TDC word stuck 16 codes off the set point never locks
        start_until_align();
        bench.tdc.frozen = (48'd1 << 40) - 48'd1;
        bench.tdc.freeze = 1'b1;
        cycles = 0;
        while (state != FAIL && cycles < 4 * LIMIT) begin
            @(posedge ref_clk) #1;
            cycles++;
        end
        check_range("three TRACK timeouts", cycles, 3 * 512, 4 * LIMIT - 1);
        expect_fail("no lock in TRACK", 9);
        bench.tdc.freeze = 1'b0;

        // FAIL waits for a restart, which starts from START
        write_register(4'd1, 16'h0001);
        @(posedge ref_clk) #1;
        check("restart from FAIL", state, START);
        settle(cycles);
        expect_lock("restart after FAIL", 10, 10, cycles);

        // The register block leaves reset on the second REF edge after rst_n rises, so a write
        // on that edge is lost and one on the third is taken.
        reset_logic();
        @(posedge ref_clk) #1;
        write_register(4'd0, modulus(7, 7));
        read_register(4'd0, value);
        check("write on the second edge after reset lost", value, modulus(10, 10));
        reset_logic();
        repeat (2) @(posedge ref_clk);
        #1;
        write_register(4'd0, modulus(7, 7));
        read_register(4'd0, value);
        check("write on the third edge after reset taken", value, modulus(7, 7));
        settle(cycles);
        expect_lock("7 + 7 written on the third edge", 7, 7, cycles);

        summary();
    end

endmodule
