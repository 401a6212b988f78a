// A case input of tests/built.tcl (the techmap count of tests/targets.tcl),
// not a view of the library: Yosys's $fa cell, one bit of it per call of
// the mirror full adder (A, B, C in; Y the sum, X the carry out).
(* techmap_celltype = "$fa" *)
module _orv_case_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : slice
    orv_fa_mirror_min fa (.A(A[i]), .B(B[i]), .C(C[i]), .S(Y[i]), .Co(X[i]));
  end endgenerate
endmodule
