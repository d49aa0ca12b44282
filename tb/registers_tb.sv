`timescale 1ps/1fs

// Self-checking testbench of the register block: reset values, refused writes, read-back

module registers_tb;

    localparam int PERIOD = 4000;

    `include "checks.svh"

    logic ref_clk = 1'b0;
    logic rst_n;
    logic bus_write = 1'b0;
    logic [3:0] bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic [15:0] bus_read_data;

    logic [4:0] modulus;
    logic [3:0] charge_split, discharge_split;
    logic [7:0] alpha, beta, lock_count;
    logic [3:0] reacquire_limit;
    logic restart;
    logic band_override, fine_override, ichg_override, idis_override;
    logic [4:0] band_value;
    logic [8:0] fine_value;
    logic [12:0] ichg_value, idis_value;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    registers register_file (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .bus_write(bus_write),
        .bus_address(bus_address),
        .bus_write_data(bus_write_data),
        .bus_read_data(bus_read_data),
        .state(4'd8),
        .cause(4'd0),
        .locked(1'b1),
        .out_en(1'b1),
        .loss_cause(2'd2),
        .reacquisitions(4'd3),
        .band(5'd17),
        .fll_code(9'd300),
        .fine(9'd301),
        .ichg(13'd3000),
        .idis(13'd4000),
        .gain(12'd2048),
        .k_count(14'd230),
        .period(13'd1700),
        .modulus(modulus),
        .charge_split(charge_split),
        .discharge_split(discharge_split),
        .alpha(alpha),
        .beta(beta),
        .lock_count(lock_count),
        .reacquire_limit(reacquire_limit),
        .restart(restart),
        .band_override(band_override),
        .fine_override(fine_override),
        .ichg_override(ichg_override),
        .idis_override(idis_override),
        .band_value(band_value),
        .fine_value(fine_value),
        .ichg_value(ichg_value),
        .idis_value(idis_value)
    );

    // Restart pulses seen since the last look
    int restarts = 0;

    always @(posedge ref_clk)
        if (restart)
            restarts++;

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        bus_address = address;
        bus_write_data = data;
        bus_write = 1'b1;
        @(posedge ref_clk) #1;
        bus_write = 1'b0;
        @(posedge ref_clk) #1;
    endtask

    // The data appears one REF cycle after the address
    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        bus_address = address;
        @(posedge ref_clk) #1;
        data = bus_read_data;
    endtask

    function automatic logic [15:0] split(input int n, input int i, input int k);
        return 16'(n | (i << 5) | (k << 9));
    endfunction

    task automatic expect_refused(input string name, input logic [15:0] data);
        logic [15:0] value;
        write_register(4'd8, 16'h0400);
        restarts = 0;
        write_register(4'd0, data);
        read_register(4'd0, value);
        check({name, ": old value kept"}, value, split(20, 10, 10));
        check({name, ": no restart"}, restarts, 0);
        read_register(4'd8, value);
        check({name, ": refused"}, value[10], 1);
    endtask

    logic [15:0] value;

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Reset values
        read_register(4'd0, value);
        check("reset N = 20, i = 10, k = 10", value, split(20, 10, 10));
        check("modulus output", {modulus, charge_split, discharge_split}, {5'd20, 4'd10, 4'd10});
        read_register(4'd2, value);
        check("reset alpha and beta", value, 16'h0c25);
        read_register(4'd3, value);
        check("reset LOCK_COUNT, re-acquisition limit and gear shifts", value, 16'h8740);
        read_register(4'd1, value);
        check("reset control", value, 0);
        read_register(4'd8, value);
        check("status not refused", value[10], 0);

        // Read address and data one cycle apart
        bus_address = 4'd13;
        #1;
        check("read is one cycle late", bus_read_data, value);
        @(posedge ref_clk) #1;
        check("G read back", bus_read_data, 2048);

        // Every illegal combination is refused
        expect_refused("N alone", 16'd14);
        expect_refused("N = 14 over i = k = 10", split(14, 10, 10));
        expect_refused("i = 6", split(14, 6, 8));
        expect_refused("k = 6", split(14, 8, 6));
        expect_refused("i = 11", split(18, 11, 7));
        expect_refused("k = 11", split(18, 7, 11));
        expect_refused("i + k = N + 1", split(16, 8, 9));
        expect_refused("i + k = N - 1", split(18, 8, 9));
        expect_refused("i = 15, k = 15, N = 30", split(30, 15, 15));

        // The refused bit stays until cleared, a legal write leaves it alone
        restarts = 0;
        write_register(4'd0, split(17, 7, 10));
        check("legal 7 + 10 restarts once", restarts, 1);
        read_register(4'd0, value);
        check("legal 7 + 10 stored", value, split(17, 7, 10));
        check("split outputs", {modulus, charge_split, discharge_split}, {5'd17, 4'd7, 4'd10});
        read_register(4'd8, value);
        check("refused bit is sticky", value[10], 1);
        write_register(4'd8, 16'hfbff);
        read_register(4'd8, value);
        check("writing 0 keeps the refused bit", value[10], 1);
        write_register(4'd8, 16'h0400);
        read_register(4'd8, value);
        check("writing 1 clears the refused bit", value[10], 0);
        write_register(4'd0, split(14, 7, 7));
        write_register(4'd0, split(20, 10, 10));
        read_register(4'd0, value);
        check("legal 10 + 10 stored", value, split(20, 10, 10));
        read_register(4'd8, value);
        check("legal writes are not refused", value[10], 0);

        // Control: restart pulse and overrides
        restarts = 0;
        write_register(4'd1, 16'h001f);
        check("restart bit pulses once", restarts, 1);
        check("override enables", {band_override, fine_override, ichg_override, idis_override}, 4'b1111);
        read_register(4'd1, value);
        check("restart bit reads 0", value, 16'h001e);
        write_register(4'd4, 16'hffff);
        write_register(4'd5, 16'hffff);
        write_register(4'd6, 16'hffff);
        write_register(4'd7, 16'hffff);
        check("override values", {band_value, fine_value, ichg_value, idis_value}, {5'h1f, 9'h1ff, 13'h1fff, 13'h1fff});
        read_register(4'd5, value);
        check("FINE override read back", value, 16'h01ff);

        // Read-only registers
        write_register(4'd13, 16'h0001);
        read_register(4'd13, value);
        check("G ignores writes", value, 2048);
        read_register(4'd8, value);
        check("status", value, {3'b0, 2'd2, 1'b0, 1'b1, 1'b1, 4'd0, 4'd8});
        read_register(4'd9, value);
        check("band and FLL code", value, {2'b0, 9'd300, 5'd17});
        read_register(4'd10, value);
        check("FINE and re-acquisitions", value, {4'd3, 3'b0, 9'd301});
        read_register(4'd11, value);
        check("ICHG", value, 3000);
        read_register(4'd12, value);
        check("IDIS", value, 4000);
        read_register(4'd14, value);
        check("K_dco count", value, 230);
        read_register(4'd15, value);
        check("T_dco / t_inv", value, 1700);

        summary();
    end

endmodule
