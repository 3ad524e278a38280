// Adder with its sum gates left as Yosys XOR gates
module adder4 (a, b, cin, sum, cout);
  input [3:0] a;
  input [3:0] b;
  input cin;
  output [3:0] sum;
  output cout;
  wire [3:0] half;
  wire [3:0] both;
  wire [3:0] pass;
  wire [4:0] carry;
  assign carry[0] = cin;
  assign cout = carry[4];

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      \$_XOR_ half_xor (.A(a[i]), .B(b[i]), .Y(half[i]));
      \$_XOR_ sum_xor (.A(half[i]), .B(carry[i]), .Y(sum[i]));
      sky130_fd_sc_hd__nand2_1 both_nand (.A(a[i]), .B(b[i]), .Y(both[i]));
      sky130_fd_sc_hd__nand2_1 pass_nand (.A(half[i]), .B(carry[i]), .Y(pass[i]));
      sky130_fd_sc_hd__nand2_1 carry_nand (.A(both[i]), .B(pass[i]), .Y(carry[i + 1]));
    end
  endgenerate
endmodule
