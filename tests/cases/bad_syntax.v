// Deliberate syntax error for the mapping tests

module bad_syntax (a, b, y);
  input a, b;
  output y;
  wire both = a & b;
  assign y = both &;
endmodule
