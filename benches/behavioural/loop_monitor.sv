`timescale 1ps/1fs

// Bench wrapper around the loop core for the closed-loop decks. It logs the captured TDC
// word and the core's outputs once a REF cycle, and in the all-behavioural loop it takes
// the thermometer from the behavioural TDC instead of the transistor one. Ports stay at
// 32 bits or fewer because ngspice's Icarus bridge packs each port into one 32-bit word.
// The core's outputs leave OUTPUT_DELAY after the REF edge, in a later analog step than the
// edge itself. d_cosim drops an output change when it reports outputs twice in one call,
// which happened when the oscillator's clock toggled in the step that carried a REF edge.
module loop_monitor #(
    parameter logic [11:0] G = 12'd2048,
    parameter logic [7:0] ALPHA = gains::ALPHA,
    parameter logic [7:0] BETA = gains::BETA,
    parameter logic [2:0] ALPHA_SHIFT = gains::ALPHA_SHIFT,
    parameter logic [2:0] BETA_SHIFT = gains::BETA_SHIFT,
    parameter logic [8:0] FINE_PRESET = 9'd256,
    parameter int SET_POINT = 24,
    parameter logic [7:0] LOCK_COUNT = 8'd16,
    parameter int LOCK_TOL = 4,
    parameter logic [5:0] HALF_PERIOD = 6'd14,
    parameter int BEHAVIOURAL_TDC = 0,
    parameter real T_INV = 7.5,
    parameter real LATENCY = 10.0,
    parameter real F_CENTRE = 5.0e9,
    parameter real KDCO = -1.0e6,
    parameter int FINE_CENTRE = 256,
    parameter int FINE_TABLE = 0,
    parameter int I_SPLIT = 10,
    parameter int K_SPLIT = 10,
    parameter real CK_FIRST = 1000.0,
    parameter real T_RISE = 30.0,
    parameter real T_FALL = 30.0,
    parameter real OUTPUT_DELAY = 20.0
) (
    input  wire [1:0]  control,
    input  wire [23:0] q_high,
    input  wire [23:0] q_low,
    output wire [18:0] out,
    output wire [1:0]  model_clocks
);

    wire reset_n = control[1];
    wire ref_clk = control[0];
    wire [47:0] q_model;
    wire [47:0] q = BEHAVIOURAL_TDC ? q_model : {q_high, q_low};

    wire [18:0] core_out;
    wire fb_model, ck_model;

    assign #(OUTPUT_DELAY) out = core_out;
    assign model_clocks = {fb_model, ck_model};

    dco_divider_model #(
        .F_CENTRE(F_CENTRE), .KDCO(KDCO), .FINE_CENTRE(FINE_CENTRE), .FINE_TABLE(FINE_TABLE), .I_SPLIT(I_SPLIT), .K_SPLIT(K_SPLIT),
        .CK_FIRST(CK_FIRST), .T_RISE(T_RISE), .T_FALL(T_FALL)
    ) oscillator (.fine(out[8:0]), .fb(fb_model), .ck(ck_model));

    tdc_model #(.T_INV(T_INV), .LATENCY(LATENCY)) model (.fb(fb_model), .ref_clk(ref_clk), .q(q_model));

    loop_core #(
        .G(G), .ALPHA(ALPHA), .BETA(BETA), .ALPHA_SHIFT(ALPHA_SHIFT), .BETA_SHIFT(BETA_SHIFT), .FINE_PRESET(FINE_PRESET), .SET_POINT(SET_POINT),
        .LOCK_COUNT(LOCK_COUNT), .LOCK_TOL(LOCK_TOL), .HALF_PERIOD(HALF_PERIOD)
    ) core (.in({reset_n, ref_clk, q}), .out(core_out));

    // per-cycle log
    integer log_file;
    logic [47:0] q_seen;
    initial log_file = $fopen("loop_log.txt", "w");

    always @(negedge ref_clk)
        q_seen <= q;

    always @(posedge ref_clk) begin
        #1;
        $fdisplay(log_file, "%0t %b %0d %0d %0d %0d", $time, q_seen, $signed(core_out[15:9]), core_out[8:0], core_out[18],
                    {core_out[17], core_out[16]});
        $fflush(log_file);
    end

endmodule
