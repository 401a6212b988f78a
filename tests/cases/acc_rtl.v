// The RTL intent of the block (block/acc.tcl writes its gate-level form):
// a registered accumulator that loads, adds or subtracts.
module acc_rtl #(parameter N = 10) (
    input clk, rst_n, sub, load,
    input [N-1:0] d,
    output reg [N-1:0] q);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 0;
        else if (load) q <= d;
        else if (sub) q <= q - d;
        else q <= q + d;
endmodule
