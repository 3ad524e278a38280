// Adder with a foreign xor2_1 cell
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

  sky130_fd_sc_hd__xor2_1 half_xor_0 (
    .A(a[0]),
    .B(b[0]),
    .X(half[0])
  );
  sky130_fd_sc_hd__xor2_1 sum_xor_0 (
    .A(half[0]),
    .B(carry[0]),
    .X(sum[0])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_0 (
    .A(a[0]),
    .B(b[0]),
    .Y(both[0])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_0 (
    .A(half[0]),
    .B(carry[0]),
    .Y(pass[0])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_0 (
    .A(both[0]),
    .B(pass[0]),
    .Y(carry[1])
  );
  sky130_fd_sc_hd__xor2_1 half_xor_1 (
    .A(a[1]),
    .B(b[1]),
    .X(half[1])
  );
  sky130_fd_sc_hd__xor2_1 sum_xor_1 (
    .A(half[1]),
    .B(carry[1]),
    .X(sum[1])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_1 (
    .A(a[1]),
    .B(b[1]),
    .Y(both[1])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_1 (
    .A(half[1]),
    .B(carry[1]),
    .Y(pass[1])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_1 (
    .A(both[1]),
    .B(pass[1]),
    .Y(carry[2])
  );
  sky130_fd_sc_hd__xor2_1 half_xor_2 (
    .A(a[2]),
    .B(b[2]),
    .X(half[2])
  );
  sky130_fd_sc_hd__xor2_1 sum_xor_2 (
    .A(half[2]),
    .B(carry[2]),
    .X(sum[2])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_2 (
    .A(a[2]),
    .B(b[2]),
    .Y(both[2])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_2 (
    .A(half[2]),
    .B(carry[2]),
    .Y(pass[2])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_2 (
    .A(both[2]),
    .B(pass[2]),
    .Y(carry[3])
  );
  sky130_fd_sc_hd__xor2_1 half_xor_3 (
    .A(a[3]),
    .B(b[3]),
    .X(half[3])
  );
  sky130_fd_sc_hd__xor2_1 sum_xor_3 (
    .A(half[3]),
    .B(carry[3]),
    .X(sum[3])
  );
  sky130_fd_sc_hd__nand2_1 both_nand_3 (
    .A(a[3]),
    .B(b[3]),
    .Y(both[3])
  );
  sky130_fd_sc_hd__nand2_1 pass_nand_3 (
    .A(half[3]),
    .B(carry[3]),
    .Y(pass[3])
  );
  sky130_fd_sc_hd__nand2_1 carry_nand_3 (
    .A(both[3]),
    .B(pass[3]),
    .Y(carry[4])
  );
endmodule
