// Two-bit comparator that maps to only a few library cells

module unused_cells (a, b, equal, greater);
  input [1:0] a, b;
  output equal, greater;
  assign equal = a == b;
  assign greater = a > b;
endmodule
