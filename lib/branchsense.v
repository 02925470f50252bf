// branchsense cell models (generated; do not edit)
`timescale 1ns / 1ps

module TAP ();
endmodule

module FILL1 ();
endmodule

module FILL2 ();
endmodule

module FILL4 ();
endmodule

module INV_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule

module TIEHI (Y);
  output Y;
  assign Y = 1'b1;
endmodule

module TIELO (Y);
  output Y;
  assign Y = 1'b0;
endmodule

module INV_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule

module INV_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule

module INV_8 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule

module BUF_1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule

module BUF_2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule

module BUF_4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule

module BUF_8 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule

module CLKBUF (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
