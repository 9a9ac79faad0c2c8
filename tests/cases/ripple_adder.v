// Ripple-carry adders for Wulex's libraries

// Each sum bit reads its operand bits twice, once directly and once through the carry, so the
// worst path of some input and output pairs is false.
module ripple_adder #(parameter WIDTH = 4) (a, b, cin, sum, cout);
  input [WIDTH-1:0] a, b;
  input cin;
  output [WIDTH-1:0] sum;
  output cout;
  wire [WIDTH:0] carry;

  assign carry[0] = cin;
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : stage
      wire propagate = a[bit_index] ^ b[bit_index];
      assign sum[bit_index] = propagate ^ carry[bit_index];
      assign carry[bit_index + 1] = a[bit_index] & b[bit_index] | propagate & carry[bit_index];
    end
  endgenerate
  assign cout = carry[WIDTH];
endmodule

// The 16-bit adder of the sensitisation benchmark
module ripple_adder16 (a, b, cin, sum, cout);
  input [15:0] a, b;
  input cin;
  output [15:0] sum;
  output cout;

  ripple_adder #(.WIDTH(16)) adder (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));
endmodule
