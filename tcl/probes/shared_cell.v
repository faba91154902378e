// ---------------------------------------------------------------------------
// shared_cell.v  one nand2 on two paths
// ---------------------------------------------------------------------------

module shared_cell (a, b, y);
  input  a, b;
  output y;

  sg13g2_nand2_1 U5 (.A(a), .B(b), .Y(y));
endmodule
