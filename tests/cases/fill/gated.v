// fill step case: a few kit cells and their ports for the gated block
module gated (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire n1;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
  sky130_fd_sc_hd__nor2_1 u3 (.A(n1), .B(c), .Y(z));
endmodule
