`timescale 1ps/1fs

// Start-up and loop logic of the PLL. The sequencer runs the band search, frequency lock, TDC
// normalisation and FDCC trim one after the other, then hands FINE to the loop filter and gates the
// output clock with the lock detector. Everything is clocked by REF except the prescaler counter
// and the FB edge monitor, whose results cross over by handshake and by Gray code.

module pll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [47:0] q,
    input  logic        prescaled,
    input  logic        fb,
    input  logic [3:0]  i_count,
    input  logic [3:0]  k_count,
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

    import logic_states::*;

    // Reset synchroniser
    logic [1:0] reset_sync;
    wire reset_n = reset_sync[1];

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // TDC word for the normalisation and ALIGN's range test, captured half a cycle after REF
    logic [47:0] word;

    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n)
            word <= '0;
        else
            word <= q;

    // Registers
    logic [4:0] modulus;
    logic [3:0] charge_split, discharge_split;
    logic [7:0] alpha, beta, lock_count;
    logic [2:0] alpha_shift, beta_shift;
    logic [3:0] reacquire_limit;
    logic restart;
    logic band_override, fine_override, ichg_override, idis_override;
    logic [4:0] band_value;
    logic [8:0] fine_value;
    logic [12:0] ichg_value, idis_value;

    // Sequencer and its parts
    logic [3:0] reacquisitions;
    logic load, tracking;
    logic [3:0] fb_edges;
    logic count_start, count_done, count_timeout;
    logic [11:0] count;
    logic band_start, band_long, band_done, band_out_of_range;
    logic [4:0] band_chosen;
    logic fll_start, fll_done, fll_failed;
    logic [8:0] fll_fine, fll_code;
    logic [13:0] k_dco;
    logic [6:0] offset;
    logic norm_done, norm_failed;
    logic [8:0] norm_fine;
    logic [12:0] period;
    logic [11:0] gain;
    logic [5:0] half_period;
    logic trim_done, trim_no_fb, trim_no_window, trim_out_of_retries;
    logic [12:0] ichg_trimmed, idis_trimmed;

    // Shared divider
    logic fll_divide_start, norm_divide_start;
    logic [31:0] fll_numerator, norm_numerator;
    logic [27:0] fll_denominator, norm_denominator;
    logic [3:0] fll_bits, norm_bits;
    logic divide_done, divide_overflow;
    logic [12:0] quotient;

    // Loop
    logic [5:0] position;
    logic signed [6:0] sample_error, half_error, error;
    logic [8:0] loop_fine;
    logic detector_locked;
    logic [1:0] loss_cause;
    logic align_step, rising_in_range, aligned;
    logic [8:0] align_fine, align_centre;

    assign tracking = state == TRACK || state == LOCKED;

    // Every part starts afresh on entering its state, also when a restart re-enters BAND from
    // BAND. The prescaler counter is reset then as well, so that no count left running by the
    // state before can finish into the new one, and again when the band search moves the
    // prescaler to /4, because the prescaler output may carry a short pulse at the switch.
    logic [3:0] state_before;
    logic restart_before;
    logic div8_before;
    logic active;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state_before <= RESET;
            restart_before <= 1'b0;
            div8_before <= 1'b0;
        end else begin
            state_before <= state;
            restart_before <= restart;
            div8_before <= div8;
        end

    assign active = state == state_before && !restart_before;

    // Enables are named here, because Icarus takes a package name met first in a port
    // connection for an implicit net.
    logic band_step, fll_step, norm_step, trim_step, fll_state;

    assign fll_state = state == FLL;
    assign band_step = state == BAND && active;
    assign fll_step = fll_state && active;
    assign norm_step = state == TDCNORM && active;
    assign trim_step = state == TRIM && active;

    fb_monitor monitor (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .fb(fb),
        .edges(fb_edges)
    );

    prescale_counter counter (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(prescale_en && active && div8 == div8_before),
        .prescaled(prescaled),
        .start(band_start | fll_start),
        .long_window(fll_state || band_long),
        .busy(),
        .done(count_done),
        .timeout(count_timeout),
        .count(count)
    );

    band_search search (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(band_step),
        .modulus(modulus),
        .count_done(count_done),
        .count(count),
        .count_start(band_start),
        .long_count(band_long),
        .band(band_chosen),
        .done(band_done),
        .out_of_range(band_out_of_range)
    );

    frequency_lock frequency (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(fll_step),
        .target({modulus, 5'b0}),
        .count_done(count_done),
        .count(count),
        .count_start(fll_start),
        .divide_done(divide_done),
        .divide_overflow(divide_overflow),
        .quotient(quotient),
        .divide_start(fll_divide_start),
        .numerator(fll_numerator),
        .denominator(fll_denominator),
        .bits(fll_bits),
        .fine(fll_fine),
        .fll_code(fll_code),
        .k_count(k_dco),
        .offset(offset),
        .done(fll_done),
        .failed(fll_failed)
    );

    tdc_norm normalisation (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(norm_step),
        .word(word),
        .fll_code(fll_code),
        .offset(offset),
        .k_count(k_dco),
        .divide_done(divide_done),
        .divide_overflow(divide_overflow),
        .quotient(quotient),
        .divide_start(norm_divide_start),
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
        .rst_n(reset_n),
        .start(fll_divide_start | norm_divide_start),
        .numerator(fll_state ? fll_numerator : norm_numerator),
        .denominator(fll_state ? fll_denominator : norm_denominator),
        .bits(fll_state ? fll_bits : norm_bits),
        .busy(),
        .done(divide_done),
        .overflow(divide_overflow),
        .quotient(quotient)
    );

    fdcc_trim trim (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(trim_step),
        .i_target(charge_split),
        .k_target(discharge_split),
        .i_count(i_count),
        .k_count(k_count),
        .fb_edges(fb_edges),
        .ichg(ichg_trimmed),
        .idis(idis_trimmed),
        .done(trim_done),
        .no_fb(trim_no_fb),
        .no_window(trim_no_window),
        .out_of_retries(trim_out_of_retries)
    );

    sequencer control (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .restart(restart),
        .reacquire_limit(reacquire_limit),
        .count_timeout(count_timeout),
        .band_done(band_done),
        .band_out_of_range(band_out_of_range),
        .fll_done(fll_done),
        .fll_failed(fll_failed),
        .norm_done(norm_done),
        .norm_failed(norm_failed),
        .trim_done(trim_done),
        .trim_no_fb(trim_no_fb),
        .trim_no_window(trim_no_window),
        .trim_out_of_retries(trim_out_of_retries),
        .fb_edges(fb_edges),
        .aligned(aligned),
        .detector_locked(detector_locked),
        .state(state),
        .cause(cause),
        .reacquisitions(reacquisitions),
        .fdcc_rst(fdcc_rst),
        .load(load),
        .out_en(out_en)
    );

    // Acquisition gear until lock
    logic [7:0] alpha_used, beta_used;
    assign alpha_used = detector_locked ? alpha : gains::geared(alpha, alpha_shift);
    assign beta_used = detector_locked ? beta : gains::geared(beta, beta_shift);

    loop_filter filter (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .q(q),
        .gain(gain),
        .alpha(alpha_used),
        .beta(beta_used),
        .preset(align_centre),
        .load(load),
        .hold(!tracking),
        .position(position),
        .sample_error(sample_error),
        .half_error(half_error),
        .error(error),
        .fine(loop_fine),
        .sat_high(),
        .sat_low()
    );

    lock_detect detector (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .clear(!tracking),
        .position(position),
        .sample_error(sample_error),
        .half_error(half_error),
        .fine(loop_fine),
        .lock_count(lock_count),
        .half_period(half_period),
        .locked(detector_locked),
        .loss_cause(loss_cause)
    );

    registers register_file (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .bus_write(bus_write),
        .bus_address(bus_address),
        .bus_write_data(bus_write_data),
        .bus_read_data(bus_read_data),
        .state(state),
        .cause(cause),
        .locked(locked),
        .out_en(out_en),
        .loss_cause(loss_cause),
        .reacquisitions(reacquisitions),
        .band(band),
        .fll_code(fll_code),
        .fine(fine),
        .ichg(ichg),
        .idis(idis),
        .gain(gain),
        .k_count(k_dco),
        .period(period),
        .modulus(modulus),
        .charge_split(charge_split),
        .discharge_split(discharge_split),
        .alpha(alpha),
        .beta(beta),
        .alpha_shift(alpha_shift),
        .beta_shift(beta_shift),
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

    // Alignment. A falling FB edge in range shows Q0 = 0 and Q47 = 1, so only a rising one is taken.
    assign align_step = state == ALIGN && !fdcc_rst;
    assign rising_in_range = word[0] && !word[47];

    phase_align alignment (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .enable(align_step),
        .fll_code(fll_code),
        .gain(gain),
        .position(position),
        .in_range(rising_in_range),
        .fine(align_fine),
        .centre(align_centre),
        .done(aligned)
    );

    // Outputs by state
    assign dco_en = state != RESET && state != FAIL;
    assign prescale_en = state == START || state == BAND || state == FLL;
    assign div8 = state == START || (state == BAND && !band_long);
    assign tdc_sel = state == TDCNORM;
    assign cnt_en = state == TRIM;
    assign locked = out_en;
    assign fail = state == FAIL;

    always_comb begin
        case (state)
            FLL: fine = fll_fine;
            TDCNORM: fine = norm_fine;
            TRIM: fine = fll_code;
            ALIGN: fine = align_fine;
            TRACK, LOCKED: fine = loop_fine;
            default: fine = 9'd256;
        endcase
        if (fine_override)
            fine = fine_value;
    end

    assign band = band_override ? band_value : band_chosen;
    assign ichg = ichg_override ? ichg_value : ichg_trimmed;
    assign idis = idis_override ? idis_value : idis_trimmed;

endmodule
