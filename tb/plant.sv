`timescale 1ps/1fs

// Behavioural DCO, prescaler, FDCC and TDC for the logic testbenches. Plain and coarse on purpose:
// each block has the behaviour the logic relies on and a knob or two that breaks it.

// DCO: band steps of 3 %, FINE spans 12 % of the period, more FINE is slower
module plant_dco #(
    parameter real F_BAND0 = 3.0e9,
    parameter real BAND_RATIO = 1.03,
    parameter real FINE_SPAN = 0.12
) (
    input  logic       en,
    input  logic [4:0] band,
    input  logic [8:0] fine,
    output logic       ckl
);

    real scale = 1.0;
    real fine_span = FINE_SPAN;

    function automatic real period_ps(input logic [4:0] b, input logic [8:0] f);
        return 1.0e12 / (scale * F_BAND0 * (BAND_RATIO ** b)) * (1.0 + fine_span * ($itor(f) - 256.0) / 512.0);
    endfunction

    initial begin
        ckl = 1'b0;
        forever begin
            if (en !== 1'b1) begin
                ckl = 1'b0;
                @(en);
            end else begin
                #(period_ps(band, fine) / 2.0) ckl = ~ckl;
            end
        end
    end

endmodule

// Prescaler: CKL / 4 or / 8
module plant_prescaler (
    input  logic ckl,
    input  logic en,
    input  logic div8,
    output logic prescaled
);

    int edges = 0;
    logic dead = 1'b0;

    initial
        prescaled = 1'b0;

    always @(posedge ckl or negedge en)
        if (!en) begin
            edges = 0;
            prescaled <= 1'b0;
        end else if (!dead) begin
            edges++;
            if (edges >= (div8 ? 4 : 2)) begin
                edges = 0;
                prescaled <= #5 ~prescaled;
            end
        end

endmodule

// FDCC: C1 takes a packet of I * T_ck every CK cycle and a phase ends when it holds the phase's
// charge. FB rises after a charge phase and falls after a discharge phase; the counts saturate at 15.
module plant_fdcc #(
    parameter real CHARGE = 190000.0,
    parameter real DISCHARGE = 250000.0
) (
    input  logic        ck,
    input  logic        rst,
    input  logic [12:0] ichg,
    input  logic [12:0] idis,
    input  logic        cnt_en,
    output logic        fb,
    output logic [3:0]  i_count,
    output logic [3:0]  k_count
);

    real iref = 1.0;
    real charge_scale = CHARGE;
    real discharge_scale = DISCHARGE;
    int skip_count = 0;
    logic shorten = 1'b0;
    int charge_length = 0;
    int discharge_length = 0;

    logic charging;
    real held;
    real packet;
    real last_edge;
    int counted;
    int cycles;
    int length;

    function automatic real units(input logic [12:0] code);
        return $itor(code[12:5]) * (84.0 + $itor(code[4:0])) / 100.0;
    endfunction

    initial begin
        fb = 1'b0;
        i_count = '0;
        k_count = '0;
        charging = 1'b1;
        held = 0.0;
        counted = 0;
        cycles = 0;
        last_edge = 0.0;
    end

    always @(posedge ck or posedge rst)
        if (rst) begin
            charging = 1'b1;
            held = 0.0;
            counted = 0;
            cycles = 0;
            fb <= 1'b0;
            i_count <= '0;
            k_count <= '0;
            last_edge = $realtime;
        end else begin
            packet = iref * units(charging ? ichg : idis) * ($realtime - last_edge);
            held += packet;
            last_edge = $realtime;
            cycles++;
            if (cnt_en)
                counted++;

            // An injected miscount ends the phase a cycle early
            if (held + (shorten ? packet : 0.0) >= (charging ? charge_scale : discharge_scale)) begin
                shorten = 1'b0;
                if (charging)
                    charge_length = cycles;
                else
                    discharge_length = cycles;
                length = counted > 15 ? 15 : counted;
                if (length == skip_count)
                    length++;
                if (cnt_en && charging)
                    i_count <= #300 4'(length);
                else if (cnt_en)
                    k_count <= #300 4'(length);
                fb <= #15 charging;
                charging = !charging;
                held = 0.0;
                counted = 0;
                cycles = 0;
            end
        end

endmodule

// TDC: at each REF rising edge, bit j holds the selected input OFFSET + (j + 1) stages earlier
module plant_tdc #(
    parameter real OFFSET = 30.0
) (
    input  logic        ref_clk,
    input  logic        sel,
    input  logic        fb,
    input  logic        ckl,
    output logic [47:0] q
);

    real stage = 7.0;
    real shift = 0.0;
    logic fb_cut = 1'b0;
    logic freeze = 1'b0;
    logic [47:0] frozen = '0;

    real fb_times [64];
    logic fb_levels [64];
    real ckl_times [64];
    logic ckl_levels [64];
    int fb_next = 0;
    int ckl_next = 0;
    logic [47:0] sampled;

    initial begin
        q = '0;
        for (int i = 0; i < 64; i++) begin
            fb_times[i] = -1.0;
            fb_levels[i] = 1'b0;
            ckl_times[i] = -1.0;
            ckl_levels[i] = 1'b0;
        end
    end

    always @(fb) begin
        fb_times[fb_next] = $realtime;
        fb_levels[fb_next] = fb && !fb_cut;
        fb_next = (fb_next + 1) % 64;
    end

    always @(ckl) begin
        ckl_times[ckl_next] = $realtime;
        ckl_levels[ckl_next] = ckl;
        ckl_next = (ckl_next + 1) % 64;
    end

    // Newest transition at or before the time, searched backwards
    function automatic logic level_at(input logic from_ckl, input real time_ps);
        int index;
        for (int age = 1; age <= 64; age++) begin
            index = ((from_ckl ? ckl_next : fb_next) - age + 64) % 64;
            if (from_ckl && ckl_times[index] <= time_ps)
                return ckl_levels[index];
            if (!from_ckl && fb_times[index] <= time_ps)
                return fb_levels[index];
        end
        return 1'b0;
    endfunction

    always @(posedge ref_clk) begin
        for (int j = 0; j < 48; j++)
            sampled[j] = level_at(sel, $realtime - OFFSET - shift - (j + 1) * stage);
        q <= #100 (freeze ? frozen : sampled);
    end

endmodule

// The whole logic closed around the plant. With driving low every input of the logic is unknown.
module logic_on_plant (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        driving,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        dco_en,
    output logic [4:0]  band,
    output logic [8:0]  fine,
    output logic        tdc_sel,
    output logic        prescale_en,
    output logic        div8,
    output logic        fdcc_rst,
    output logic        cnt_en,
    output logic [12:0] ichg,
    output logic [12:0] idis,
    output logic        out_en,
    output logic        locked,
    output logic        fail,
    output logic [3:0]  state,
    output logic [3:0]  cause
);

    logic [47:0] q;
    logic prescaled, fb, ckl;
    logic [3:0] i_count, k_count;

    pll_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .q(driving ? q : 'x),
        .prescaled(driving ? prescaled : 1'bx),
        .fb(driving ? fb : 1'bx),
        .i_count(driving ? i_count : 4'bx),
        .k_count(driving ? k_count : 4'bx),
        .bus_write(bus_write),
        .bus_address(bus_address),
        .bus_write_data(bus_write_data),
        .bus_read_data(bus_read_data),
        .dco_en(dco_en),
        .band(band),
        .fine(fine),
        .tdc_sel(tdc_sel),
        .prescale_en(prescale_en),
        .div8(div8),
        .fdcc_rst(fdcc_rst),
        .cnt_en(cnt_en),
        .ichg(ichg),
        .idis(idis),
        .out_en(out_en),
        .locked(locked),
        .fail(fail),
        .state(state),
        .cause(cause)
    );

    plant_dco dco (
        .en(dco_en === 1'b1),
        .band(band),
        .fine(fine),
        .ckl(ckl)
    );

    plant_prescaler prescaler (
        .ckl(ckl),
        .en(prescale_en === 1'b1),
        .div8(div8 === 1'b1),
        .prescaled(prescaled)
    );

    plant_fdcc fdcc (
        .ck(ckl),
        .rst(fdcc_rst !== 1'b0),
        .ichg(ichg),
        .idis(idis),
        .cnt_en(cnt_en === 1'b1),
        .fb(fb),
        .i_count(i_count),
        .k_count(k_count)
    );

    plant_tdc tdc (
        .ref_clk(ref_clk),
        .sel(tdc_sel === 1'b1),
        .fb(fb),
        .ckl(ckl),
        .q(q)
    );

endmodule

// Stand-in for the prescaler counter: the value in force at the start, LATENCY REF cycles later
module plant_counter #(
    parameter int LATENCY = 38
) (
    input  logic        ref_clk,
    input  logic        start,
    input  logic [11:0] value,
    output logic        done,
    output logic [11:0] count
);

    int made = 0;
    logic [11:0] held;

    initial begin
        done = 1'b0;
        count = '0;
        forever begin
            @(posedge ref_clk);
            if (start) begin
                held = value;
                made++;
                repeat (LATENCY) @(posedge ref_clk);
                #1 count = held;
                done = 1'b1;
                @(posedge ref_clk) #1;
                done = 1'b0;
            end
        end
    end

endmodule
