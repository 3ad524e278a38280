// ppmos_boost: functional model of ppmos_boost, written by shift-lens liberty beside its library
// Each path delay is its Liberty table's first entry (the shortest transition, the smallest load),
// to four digits, so that a rebuilt model equals the committed one.
`timescale 1ns / 1ps
module ppmos_boost (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.03025, 0.04434);
  endspecify
endmodule
