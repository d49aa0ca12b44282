`timescale 1ps/1fs

// Loop filter driven one REF cycle a line from +vectors, with every update written to +record

module filter_vectors_tb;

    localparam int PERIOD = 4000;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic [47:0] q = '0;
    logic [11:0] gain = '0;
    logic [7:0] alpha = '0;
    logic [7:0] beta = '0;
    logic [8:0] preset = 9'd256;
    logic load = 1'b0;
    logic hold = 1'b0;
    logic [5:0] position;
    logic signed [6:0] sample_error, half_error, error;
    logic [8:0] fine;
    logic sat_high, sat_low;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    loop_filter filter (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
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

    function automatic logic [47:0] thermometer(input int ones);
        return ones >= 48 ? '1 : (48'd1 << ones) - 48'd1;
    endfunction

    string vector_path, record_path;
    int vectors, record, fields, cycles;
    int reset, ones, new_gain, new_alpha, new_beta, new_preset, new_load, new_hold;

    // A line is: reset, ones, G, alpha, beta, preset, load, hold. Its inputs are applied just after
    // a REF rising edge, so the count is captured on the falling edge and used on the next rising one.
    initial begin
        if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("record=%s", record_path)) begin
            $display("FAIL: +vectors and +record are both needed");
            $stop;
        end
        vectors = $fopen(vector_path, "r");
        record = $fopen(record_path, "w");
        if (vectors == 0 || record == 0) begin
            $display("FAIL: cannot open %s or %s", vector_path, record_path);
            $stop;
        end

        @(posedge ref_clk) #1;
        cycles = 0;
        while (1) begin
            fields = $fscanf(vectors, "%d %d %d %d %d %d %d %d\n", reset, ones, new_gain, new_alpha, new_beta,
                             new_preset, new_load, new_hold);
            if (fields <= 0 && $feof(vectors))
                break;
            if (fields != 8) begin
                $display("FAIL: vector line %0d has %0d fields", cycles + 1, fields);
                $stop;
            end
            if (reset) begin
                rst_n = 1'b0;
                #10 rst_n = 1'b1;
            end
            q = thermometer(ones);
            gain = 12'(new_gain);
            alpha = 8'(new_alpha);
            beta = 8'(new_beta);
            preset = 9'(new_preset);
            load = new_load != 0;
            hold = new_hold != 0;
            @(posedge ref_clk) #1;
            $fdisplay(record, "%0d %0d %0d %0d", position, fine, sat_high, sat_low);
            cycles++;
        end

        $fclose(record);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
