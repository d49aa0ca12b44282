// PASS and FAIL lines with a closing summary, shared by the logic testbenches

int passed = 0;
int failed = 0;

task automatic check(input string name, input logic signed [63:0] got, input logic signed [63:0] want);
    if (got === want) begin
        passed++;
        $display("PASS %s: %0d", name, got);
    end else begin
        failed++;
        $display("FAIL %s: got %0d, expected %0d", name, got, want);
    end
endtask

task automatic check_range(input string name, input logic signed [63:0] got, input logic signed [63:0] low,
                           input logic signed [63:0] high);
    if (!$isunknown(got) && got >= low && got <= high) begin
        passed++;
        $display("PASS %s: %0d", name, got);
    end else begin
        failed++;
        $display("FAIL %s: got %0d, expected %0d to %0d", name, got, low, high);
    end
endtask

// A failing testbench calls $stop, which vvp -N turns into exit code 1
task automatic summary();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
        $stop;
    $finish;
endtask
