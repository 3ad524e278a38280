// ppmos_boost: functional model of ppmos_boost written by shift-lens liberty, run "seven-cell Liberty run of 2026-12-20 (ngspice-45)"
// Each path delay is its Liberty table's first entry (the shortest transition, the smallest load).
`timescale 1ns / 1ps
module ppmos_boost (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.03025155, 0.04434267);
  endspecify
endmodule
