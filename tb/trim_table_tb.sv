`timescale 1ps/1fs

// trim_search against a table of counts, one reading a REF cycle
module trim_table_tb;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] target;
    logic [3:0] counts [8192];
    logic [12:0] code;
    logic finished, missing, broken;
    int target_value;

    trim_search dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clear(1'b0),
        .target(target),
        .reading_valid(rst_n),
        .reading(counts[code]),
        .code(code),
        .finished(finished),
        .missing(missing),
        .broken(broken)
    );

    always #2000 ref_clk = ~ref_clk;

    initial begin
        if (!$value$plusargs("target=%d", target_value))
            $fatal(1, "no +target");
        target = 4'(target_value);
        $readmemh("counts.hex", counts);
        #5000 rst_n = 1'b1;
        repeat (200) begin
            @(posedge ref_clk);
            if (finished || missing || broken)
                break;
        end
        #1;
        if (finished)
            $display("RESULT finished %0d", code);
        else if (missing)
            $display("RESULT missing");
        else if (broken)
            $display("RESULT broken");
        else
            $display("RESULT unfinished");
        $finish;
    end

endmodule
