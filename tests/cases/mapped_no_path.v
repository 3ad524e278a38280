// Adder netlist whose outputs are tied low, so no path starts at an input
module adder4 (a, b, cin, sum, cout);
  input [3:0] a;
  input [3:0] b;
  input cin;
  output [3:0] sum;
  output cout;

  assign sum = 4'b0000;
  assign cout = 1'b0;
endmodule
