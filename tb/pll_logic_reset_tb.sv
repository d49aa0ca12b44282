`timescale 1ps/1fs

// Unknown output bits of pll_logic from reset onwards, through a cold start and a restart

module pll_logic_reset_tb;

    localparam int PERIOD = 4000;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic driving = 1'b0;
    logic bus_write = 1'bx;
    logic [3:0] bus_address = 'x;
    logic [15:0] bus_write_data = 'x;

    wire [15:0] bus_read_data;
    wire dco_en, tdc_sel, prescale_en, div8, fdcc_rst, cnt_en, out_en, locked, fail;
    wire [4:0] band;
    wire [8:0] fine;
    wire [12:0] ichg, idis;
    wire [3:0] state, cause;

    // Every input of the logic is unknown until reset is released
    logic_on_plant bench (.*);

    wire [72:0] outputs = {bus_read_data, dco_en, band, fine, tdc_sel, prescale_en, div8, fdcc_rst, cnt_en,
                           ichg, idis, out_en, locked, fail, state, cause};
    int unknown = 0;
    logic watching = 1'b0;
    logic [15:0] visited = '0;

    // Count every x or z bit at every output change and twice a REF cycle, so that a glitch
    // to x between samples is also caught.
    always @(outputs)
        if (watching)
            unknown += $countbits(outputs, 1'bx, 1'bz);

    always @(ref_clk)
        if (watching) begin
            #1 unknown += $countbits(outputs, 1'bx, 1'bz);
            if (!$isunknown(state))
                visited[state] = 1'b1;
        end

    task automatic cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2) ref_clk = 1'b1;
            #(PERIOD / 2) ref_clk = 1'b0;
        end
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        #100;
        watching = 1'b1;

        // Clock with every input unknown while reset is held
        cycles(3);

        // Release while REF is low, then a cold start to lock, reading every register
        driving = 1'b1;
        bus_write = 1'b0;
        bus_address = '0;
        bus_write_data = '0;
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 1400; cycle++) begin
            bus_address = 4'(cycle);
            cycles(1);
        end

        // A new split, then a write of N alone, which is refused
        bus_address = 4'd0;
        bus_write_data = 16'd14 | (16'd7 << 5) | (16'd7 << 9);
        bus_write = 1'b1;
        cycles(1);
        bus_write = 1'b0;
        cycles(600);
        bus_write_data = 16'd20;
        bus_write = 1'b1;
        cycles(1);
        bus_write = 1'b0;
        cycles(500);

        // IREF lost, and a restart that ends in FAIL
        bench.fdcc.iref = 0.0;
        bus_address = 4'd1;
        bus_write_data = 16'd1;
        bus_write = 1'b1;
        cycles(1);
        bus_write = 1'b0;
        bus_address = 4'd8;
        cycles(1200);

        $display("states visited: %b", visited);
        $display("reset_unknown = %0d", unknown);
        if (unknown != 0)
            $stop;
        $finish;
    end

endmodule
