`timescale 1ps/1fs

// Unknown output bits of loop_core from reset onwards

module reset_tb;

    localparam int PERIOD = 4000;

    logic [49:0] in = 'x;
    wire [18:0] out;
    int unknown = 0;
    logic watching = 1'b0;

    loop_core core (
        .in(in),
        .out(out)
    );

    // Count every x or z bit at every output change and twice a REF cycle, so that a
    // glitch to x between samples is also caught.
    always @(out)
        if (watching)
            unknown += $countbits(out, 1'bx, 1'bz);

    initial begin
        #100;
        in[49] = 1'b0;
        in[48] = 1'b0;
        #100;
        watching = 1'b1;

        // Clock with Q still unknown while reset is held
        repeat (3) begin
            #(PERIOD / 2) in[48] = 1'b1;
            #(PERIOD / 2) in[48] = 1'b0;
        end

        // Release while REF is low, then sweep the thermometer position
        in[47:0] = '0;
        in[49] = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            #(PERIOD / 2) in[48] = 1'b1;
            #1 in[47:0] = (48'd1 << (cycle % 49)) - 48'd1;
            unknown += $countbits(out, 1'bx, 1'bz);
            #(PERIOD / 2 - 1) in[48] = 1'b0;
            unknown += $countbits(out, 1'bx, 1'bz);
        end

        $display("reset_unknown = %0d", unknown);
        if (unknown != 0)
            $stop;
    end

endmodule
