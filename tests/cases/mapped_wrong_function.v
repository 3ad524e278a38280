// Adder with its bit 2 carry gate swapped
module adder4 (a, b, cin, sum, cout);
  input [3:0] a;
  input [3:0] b;
  input cin;
  output [3:0] sum;
  output cout;
  wire [3:0] both;
  wire [3:0] left;
  wire [3:0] right;
  wire [3:0] half;
  wire [3:0] pass;
  wire [3:0] upper;
  wire [3:0] lower;
  wire [4:0] carry;
  assign carry[0] = cin;
  assign cout = carry[4];

  sky130_fd_sc_hd__nand2_1 both_nand_0 (
    .A(a[0]),
    .B(b[0]),
    .Y(both[0])
  );
  sky130_fd_sc_hd__nand2_1 left_nand_0 (
    .A(a[0]),
    .B(both[0]),
    .Y(left[0])
  );
  sky130_fd_sc_hd__nand2_1 right_nand_0 (
    .A(b[0]),
    .B(both[0]),
    .Y(right[0])
  );
  sky130_fd_sc_hd__nand2_1 half_nand_0 (
    .A(left[0]),
    .B(right[0]),
    .Y(half[0])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_0 (
    .A(half[0]),
    .B(carry[0]),
    .Y(pass[0])
  );
  sky130_fd_sc_hd__nand2_1 upper_nand_0 (
    .A(half[0]),
    .B(pass[0]),
    .Y(upper[0])
  );
  sky130_fd_sc_hd__nand2_1 lower_nand_0 (
    .A(carry[0]),
    .B(pass[0]),
    .Y(lower[0])
  );
  sky130_fd_sc_hd__nand2_1 sum_nand_0 (
    .A(upper[0]),
    .B(lower[0]),
    .Y(sum[0])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_0 (
    .A(both[0]),
    .B(pass[0]),
    .Y(carry[1])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_1 (
    .A(a[1]),
    .B(b[1]),
    .Y(both[1])
  );
  sky130_fd_sc_hd__nand2_1 left_nand_1 (
    .A(a[1]),
    .B(both[1]),
    .Y(left[1])
  );
  sky130_fd_sc_hd__nand2_1 right_nand_1 (
    .A(b[1]),
    .B(both[1]),
    .Y(right[1])
  );
  sky130_fd_sc_hd__nand2_1 half_nand_1 (
    .A(left[1]),
    .B(right[1]),
    .Y(half[1])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_1 (
    .A(half[1]),
    .B(carry[1]),
    .Y(pass[1])
  );
  sky130_fd_sc_hd__nand2_1 upper_nand_1 (
    .A(half[1]),
    .B(pass[1]),
    .Y(upper[1])
  );
  sky130_fd_sc_hd__nand2_1 lower_nand_1 (
    .A(carry[1]),
    .B(pass[1]),
    .Y(lower[1])
  );
  sky130_fd_sc_hd__nand2_1 sum_nand_1 (
    .A(upper[1]),
    .B(lower[1]),
    .Y(sum[1])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_1 (
    .A(both[1]),
    .B(pass[1]),
    .Y(carry[2])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_2 (
    .A(a[2]),
    .B(b[2]),
    .Y(both[2])
  );
  sky130_fd_sc_hd__nand2_1 left_nand_2 (
    .A(a[2]),
    .B(both[2]),
    .Y(left[2])
  );
  sky130_fd_sc_hd__nand2_1 right_nand_2 (
    .A(b[2]),
    .B(both[2]),
    .Y(right[2])
  );
  sky130_fd_sc_hd__nand2_1 half_nand_2 (
    .A(left[2]),
    .B(right[2]),
    .Y(half[2])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_2 (
    .A(half[2]),
    .B(carry[2]),
    .Y(pass[2])
  );
  sky130_fd_sc_hd__nand2_1 upper_nand_2 (
    .A(half[2]),
    .B(pass[2]),
    .Y(upper[2])
  );
  sky130_fd_sc_hd__nand2_1 lower_nand_2 (
    .A(carry[2]),
    .B(pass[2]),
    .Y(lower[2])
  );
  sky130_fd_sc_hd__nand2_1 sum_nand_2 (
    .A(upper[2]),
    .B(lower[2]),
    .Y(sum[2])
  );
  // nor3_1 in place of the carry nand2_1, with inputs B and C joined
  sky130_fd_sc_hd__nor3_1 carry_nor_2 (
    .A(both[2]),
    .B(pass[2]),
    .C(pass[2]),
    .Y(carry[3])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_3 (
    .A(a[3]),
    .B(b[3]),
    .Y(both[3])
  );
  sky130_fd_sc_hd__nand2_1 left_nand_3 (
    .A(a[3]),
    .B(both[3]),
    .Y(left[3])
  );
  sky130_fd_sc_hd__nand2_1 right_nand_3 (
    .A(b[3]),
    .B(both[3]),
    .Y(right[3])
  );
  sky130_fd_sc_hd__nand2_1 half_nand_3 (
    .A(left[3]),
    .B(right[3]),
    .Y(half[3])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_3 (
    .A(half[3]),
    .B(carry[3]),
    .Y(pass[3])
  );
  sky130_fd_sc_hd__nand2_1 upper_nand_3 (
    .A(half[3]),
    .B(pass[3]),
    .Y(upper[3])
  );
  sky130_fd_sc_hd__nand2_1 lower_nand_3 (
    .A(carry[3]),
    .B(pass[3]),
    .Y(lower[3])
  );
  sky130_fd_sc_hd__nand2_1 sum_nand_3 (
    .A(upper[3]),
    .B(lower[3]),
    .Y(sum[3])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_3 (
    .A(both[3]),
    .B(pass[3]),
    .Y(carry[4])
  );
endmodule
