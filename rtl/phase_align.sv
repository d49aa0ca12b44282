`timescale 1ps/1fs

// Brings the first FB edge onto the TDC set point, the edge between codes SET_POINT and SET_POINT + 1,
// at the frequency the loop will need. FINE first slews FB in at 16 stages a REF cycle. From the
// first rising edge in range we set one cycle of FINE that lands the edge on the set point, hold the
// centre code and measure the drift of the TDC code, over 8 and then 16 cycles, and move the centre
// by the drift with another landing correction each time. The centre is then the loop filter's preset.

module phase_align #(
    parameter int SET_POINT = 24
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [8:0]  fll_code,
    input  logic [11:0] gain,
    input  logic [5:0]  position,
    input  logic        in_range,
    output logic [8:0]  fine,
    output logic [8:0]  centre,
    output logic        done
);

    typedef enum logic [1:0] {SLEWING, HOLDING, FINISHED} step_t;

    // Slewing at 16 stages a cycle is 16 G codes off the centre, G being Q4.8
    localparam int SLEW_SHIFT = 4;

    // A sample in range shows where the edge was one REF cycle ago, and FINE set now acts from
    // the next sample on, so a landing correction allows for the drift of the cycle in between.
    // While slewing we take that drift as 15/16 of the slew, because the window of a TDC sample
    // closes a few hundred ps after REF, when part of the next cycle's FINE is already in force.
    // The slew is taken from the codes, so a slewing code clamped at 0 is allowed for.
    //
    // The landing moves FINE by (2 rate + 8 e) G, with e the half-code error. Its part in p, the
    // ones count, is p (2 k + 16) G, where the rate is k times the drift, and the rest comes from
    // registers, so only that one product and one add sit in the half cycle after the TDC capture.
    // The centre moves by rate G a cycle later, from the rate registered at the landing.

    step_t step;
    logic second_round;
    logic [4:0] timer;
    logic [5:0] first_position;

    logic signed [7:0] rate_held;
    logic finishing;

    logic [4:0] last_sample;
    logic signed [6:0] drift;
    logic signed [7:0] rate;
    logic signed [12:0] signed_gain;
    logic signed [9:0] slew_codes;
    logic [4:0] slope;
    logic [9:0] offset;
    logic [16:0] slope_gain;
    logic [21:0] offset_gain;
    logic [24:0] rows [6];
    logic signed [20:0] centre_move;
    logic signed [24:0] base;
    logic signed [24:0] carry_move;
    logic signed [24:0] prepared;
    logic signed [24:0] landing;
    logic [8:0] new_centre;
    logic [8:0] landed;
    logic [8:0] slew_step;
    logic [8:0] slewing_fine;
    logic [8:0] starting_fine;

    // Code of a move in Q.12 that already holds its rounding half, within the FINE range
    function automatic logic [8:0] limited(input logic signed [24:0] value);
        logic signed [12:0] code;
        code = 13'(value >>> 12);
        if (code < 0)
            return 9'd0;
        if (code > 13'sd511)
            return 9'd511;
        return code[8:0];
    endfunction

    // Drift in 1/16 of a stage a cycle, and the moves in FINE codes in Q.12
    assign last_sample = second_round ? 5'd17 : 5'd9;
    assign drift = $signed({1'b0, position}) - $signed({1'b0, first_position});
    assign rate = second_round ? 8'(drift) : 8'(drift) <<< 1;
    assign signed_gain = $signed({1'b0, gain});
    assign slew_codes = $signed({1'b0, centre}) - $signed({1'b0, fine});
    assign base = $signed({4'b0, centre, 12'b0});

    // Landing: the centre move and the drift of the cycle in between are each rate G
    assign slope = step == SLEWING ? 5'd16 : second_round ? 5'd18 : 5'd20;
    assign offset = 10'(8 * (2 * SET_POINT + 1)) + (step == SLEWING ? 10'd0 :
                    second_round ? {3'b0, first_position, 1'b0} : {2'b0, first_position, 2'b0});
    assign slope_gain = slope * gain;
    assign offset_gain = offset * gain;
    assign carry_move = step == SLEWING ? (25'(slew_codes) <<< 12) - (25'(slew_codes) <<< 8) : 25'sd0;
    assign prepared = base + carry_move - $signed({3'b0, offset_gain}) + 25'sd2048;

    // p times the slope's gain as partial products of one sum, for a single carry-save tree
    always_comb
        for (int i = 0; i < 6; i++)
            rows[i] = position[i] ? 25'(slope_gain) << i : 25'd0;

    assign landing = prepared + $signed(rows[0]) + $signed(rows[1]) + $signed(rows[2]) + $signed(rows[3])
                     + $signed(rows[4]) + $signed(rows[5]);
    assign landed = limited(landing);

    // New centre, a cycle after the landing
    assign centre_move = rate_held * signed_gain;
    assign new_centre = limited(base + 25'(centre_move) + 25'sd2048);

    assign slew_step = 9'(gain >> SLEW_SHIFT);
    assign slewing_fine = centre > slew_step ? centre - slew_step : 9'd0;
    assign starting_fine = fll_code > slew_step ? fll_code - slew_step : 9'd0;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step <= SLEWING;
            second_round <= 1'b0;
            finishing <= 1'b0;
            timer <= '0;
            first_position <= '0;
            rate_held <= '0;
            centre <= '0;
            fine <= '0;
            done <= 1'b0;
        end else if (!enable) begin
            step <= SLEWING;
            second_round <= 1'b0;
            finishing <= 1'b0;
            rate_held <= '0;
            centre <= fll_code;
            fine <= starting_fine;
            done <= 1'b0;
        end else begin
            case (step)
                SLEWING:
                    if (in_range) begin
                        fine <= landed;
                        rate_held <= '0;
                        timer <= '0;
                        step <= HOLDING;
                    end

                // The first sample after the landing cycle starts the measurement. An edge that
                // leaves the range sends us back to slewing, under ALIGN's own timeout.
                HOLDING: begin
                    timer <= timer + 5'd1;
                    if (timer == '0) begin
                        centre <= new_centre;
                        fine <= new_centre;
                        if (finishing) begin
                            done <= 1'b1;
                            step <= FINISHED;
                        end
                    end else if (!in_range) begin
                        second_round <= 1'b0;
                        fine <= slewing_fine;
                        step <= SLEWING;
                    end else if (timer == 5'd1) begin
                        first_position <= position;
                    end else if (timer == last_sample) begin
                        fine <= landed;
                        rate_held <= rate;
                        timer <= '0;
                        if (second_round)
                            finishing <= 1'b1;
                        else
                            second_round <= 1'b1;
                    end
                end

                FINISHED:
                    ;

                default:
                    step <= SLEWING;
            endcase
        end

endmodule
