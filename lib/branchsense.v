// branchsense cell models (generated; do not edit)
`timescale 1ns / 1ps

module NAND3_PHS1 (A1, A2, A3, CLK, H, HB);
  input A1;
  input A2;
  input A3;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 & A2 & A3;
    HB = ~(A1 & A2 & A3);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
  endspecify
endmodule

module NAND5_PHS1 (A1, A2, A3, A4, A5, CLK, H, HB);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 & A2 & A3 & A4 & A5;
    HB = ~(A1 & A2 & A3 & A4 & A5);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
  endspecify
endmodule

module NAND7_PHS1 (A1, A2, A3, A4, A5, A6, A7, CLK, H, HB);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 & A2 & A3 & A4 & A5 & A6 & A7;
    HB = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
  endspecify
endmodule

module NAND9_PHS1 (A1, A2, A3, A4, A5, A6, A7, A8, A9, CLK, H, HB);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input A8;
  input A9;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9;
    HB = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
  endspecify
endmodule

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

module SDL_N (H, HB, Q, QB);
  input H;
  input HB;
  output Q;
  output QB;
  reg Q, QB;
  always @(HB or H)
    if (!HB && H) begin Q = 1'b1; QB = 1'b0; end
    else if (HB && !H) begin Q = 1'b0; QB = 1'b1; end
    else if (!HB && !H) begin Q = 1'b1; QB = 1'b1; end
  specify
    (H => Q) = (0.0, 0.0);
    (H => QB) = (0.0, 0.0);
    (HB => Q) = (0.0, 0.0);
    (HB => QB) = (0.0, 0.0);
  endspecify
endmodule
