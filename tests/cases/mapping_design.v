// Mapping design for Wulex's libraries

// A parity tree and a selector, combinational because the libraries hold no flip-flop.
module mapping_design (data, sel, enable, hold, parity_n, selected_n, idle, flag);
  input [7:0] data;
  input [1:0] sel;
  input enable, hold;
  output parity_n, selected_n, idle, flag;
  wire parity = ^data;
  wire selected = sel[1] ? (sel[0] ? data[3] : data[2]) : (sel[0] ? data[1] : data[0]);
  wire quiet;

  // ABC picks only inv_1, mux2_1 and xnor2_1 from these libraries, so every other cell,
  // the buffer among them, is instantiated by name to appear in the mapped netlist.
  sg13g2_inv_8 parity_driver (.A(parity), .Y(parity_n));
  sg13g2_nand2_1 select_gate (.A(selected), .B(enable), .Y(selected_n));
  sg13g2_nor3_1 idle_detect (.A(sel[0]), .B(sel[1]), .C(hold), .Y(quiet));
  sg13g2_buf_1 idle_driver (.A(quiet), .X(idle));
  sg13g2_a21oi_1 flag_logic (.A1(parity), .A2(enable), .B1(quiet), .Y(flag));
endmodule
