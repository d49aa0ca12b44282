`timescale 1ps/1fs

// FB rising edges seen in each REF cycle. A Gray counter clocked by FB is synchronised to REF,
// which is a toggle flop widened to four bits: one bit changes an edge, so a sample taken during
// a change is either value, and up to 15 edges a REF cycle are counted without aliasing.

module fb_monitor (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    output logic [3:0] edges
);

    // FB side
    logic [1:0] fb_reset;
    logic [3:0] binary;
    logic [3:0] gray;
    logic [3:0] binary_next;

    assign binary_next = binary + 4'd1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            fb_reset <= 2'b00;
        else
            fb_reset <= {fb_reset[0], 1'b1};

    always_ff @(posedge fb or negedge fb_reset[1])
        if (!fb_reset[1]) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

    // REF side
    logic [3:0] gray_sync [2];
    logic [3:0] seen;
    logic [3:0] previous;

    assign seen = gray_sync[1] ^ (gray_sync[1] >> 1) ^ (gray_sync[1] >> 2) ^ (gray_sync[1] >> 3);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_sync[0] <= '0;
            gray_sync[1] <= '0;
            previous <= '0;
            edges <= '0;
        end else begin
            gray_sync[0] <= gray;
            gray_sync[1] <= gray_sync[0];
            previous <= seen;
            edges <= seen - previous;
        end

endmodule
