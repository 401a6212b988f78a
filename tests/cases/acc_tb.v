// Self-checking test of the routed accumulator against its RTL intent:
// reset, then 2000 cycles of random load/add/subtract; every cycle the
// gate-level q must equal the RTL q.  Ends with "PASS n cycles" or
// "FAIL ..." (read by tests/run.tcl).
`timescale 1ns/10ps
module acc_tb;
    parameter N = 10;
    reg clk = 0, rst_n = 0, sub = 0, load = 0;
    reg [N-1:0] d = 0;
    wire [N-1:0] q_gate, q_rtl;
    acc dut (.clk(clk), .rst_n(rst_n), .sub(sub), .load(load), .d(d), .q(q_gate));
    acc_rtl #(.N(N)) golden (.clk(clk), .rst_n(rst_n), .sub(sub), .load(load), .d(d), .q(q_rtl));
    always #5 clk = ~clk;
    integer i, errors = 0, seed = 7;
    initial begin
        #12 rst_n = 1;
        for (i = 0; i < 2000; i = i + 1) begin
            @(negedge clk);
            if (q_gate !== q_rtl) begin
                errors = errors + 1;
                if (errors < 5) $display("cycle %0d: gate %h, rtl %h", i, q_gate, q_rtl);
            end
            d = $random(seed);
            load = ($random(seed) % 8) == 0;
            sub = $random(seed);
        end
        if (errors == 0) $display("PASS %0d cycles, gate-level equals RTL", i);
        else $display("FAIL %0d of %0d cycles differ", errors, i);
        $finish;
    end
endmodule
