// branchsense cell models (generated; do not edit)
`timescale 1ns / 1ps

module XOR3_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3;
    HB = ~(A1 ^ A2 ^ A3);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
  endspecify
endmodule

module XOR5_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
  endspecify
endmodule

module XOR7_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
  endspecify
endmodule

module XOR9_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
  input A8;
  input A8_N;
  input A9;
  input A9_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
    $setup(A8, posedge CLK, 0.0);
    $hold(posedge CLK, A8, 0.0);
    $setup(A8_N, posedge CLK, 0.0);
    $hold(posedge CLK, A8_N, 0.0);
    $setup(A9, posedge CLK, 0.0);
    $hold(posedge CLK, A9, 0.0);
    $setup(A9_N, posedge CLK, 0.0);
    $hold(posedge CLK, A9_N, 0.0);
  endspecify
endmodule

module NAND3_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
  endspecify
endmodule

module NAND5_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
  endspecify
endmodule

module NAND7_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
  endspecify
endmodule

module NAND9_DCVS (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
  input A8;
  input A8_N;
  input A9;
  input A9_N;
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
    $setup(A8, posedge CLK, 0.0);
    $hold(posedge CLK, A8, 0.0);
    $setup(A8_N, posedge CLK, 0.0);
    $hold(posedge CLK, A8_N, 0.0);
    $setup(A9, posedge CLK, 0.0);
    $hold(posedge CLK, A9, 0.0);
    $setup(A9_N, posedge CLK, 0.0);
    $hold(posedge CLK, A9_N, 0.0);
  endspecify
endmodule

module NAND3_DOM (A1, A2, A3, CLK, Y);
  input A1;
  input A2;
  input A3;
  input CLK;
  output Y;
  reg Y;
  always @(CLK or A1 or A2 or A3)
    if (!CLK) begin
      Y = 1'b0;
    end else begin
      if (A1 & A2 & A3) Y = 1'b1;
    end
  specify
    (A1 => Y) = (0.0, 0.0);
    (A2 => Y) = (0.0, 0.0);
    (A3 => Y) = (0.0, 0.0);
    (CLK => Y) = (0.0, 0.0);
  endspecify
endmodule

module NAND5_DOM (A1, A2, A3, A4, A5, CLK, Y);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input CLK;
  output Y;
  reg Y;
  always @(CLK or A1 or A2 or A3 or A4 or A5)
    if (!CLK) begin
      Y = 1'b0;
    end else begin
      if (A1 & A2 & A3 & A4 & A5) Y = 1'b1;
    end
  specify
    (A1 => Y) = (0.0, 0.0);
    (A2 => Y) = (0.0, 0.0);
    (A3 => Y) = (0.0, 0.0);
    (A4 => Y) = (0.0, 0.0);
    (A5 => Y) = (0.0, 0.0);
    (CLK => Y) = (0.0, 0.0);
  endspecify
endmodule

module NAND7_DOM (A1, A2, A3, A4, A5, A6, A7, CLK, Y);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input CLK;
  output Y;
  reg Y;
  always @(CLK or A1 or A2 or A3 or A4 or A5 or A6 or A7)
    if (!CLK) begin
      Y = 1'b0;
    end else begin
      if (A1 & A2 & A3 & A4 & A5 & A6 & A7) Y = 1'b1;
    end
  specify
    (A1 => Y) = (0.0, 0.0);
    (A2 => Y) = (0.0, 0.0);
    (A3 => Y) = (0.0, 0.0);
    (A4 => Y) = (0.0, 0.0);
    (A5 => Y) = (0.0, 0.0);
    (A6 => Y) = (0.0, 0.0);
    (A7 => Y) = (0.0, 0.0);
    (CLK => Y) = (0.0, 0.0);
  endspecify
endmodule

module NAND9_DOM (A1, A2, A3, A4, A5, A6, A7, A8, A9, CLK, Y);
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
  output Y;
  reg Y;
  always @(CLK or A1 or A2 or A3 or A4 or A5 or A6 or A7 or A8 or A9)
    if (!CLK) begin
      Y = 1'b0;
    end else begin
      if (A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9) Y = 1'b1;
    end
  specify
    (A1 => Y) = (0.0, 0.0);
    (A2 => Y) = (0.0, 0.0);
    (A3 => Y) = (0.0, 0.0);
    (A4 => Y) = (0.0, 0.0);
    (A5 => Y) = (0.0, 0.0);
    (A6 => Y) = (0.0, 0.0);
    (A7 => Y) = (0.0, 0.0);
    (A8 => Y) = (0.0, 0.0);
    (A9 => Y) = (0.0, 0.0);
    (CLK => Y) = (0.0, 0.0);
  endspecify
endmodule

module XOR3_PHD1 (A1, A1_N, A2, A2_N, A3, A3_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3;
    HB = ~(A1 ^ A2 ^ A3);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
  endspecify
endmodule

module XOR5_PHD1 (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
  endspecify
endmodule

module XOR7_PHD1 (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
  endspecify
endmodule

module XOR9_PHD1 (A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N, CLK, H, HB);
  input A1;
  input A1_N;
  input A2;
  input A2_N;
  input A3;
  input A3_N;
  input A4;
  input A4_N;
  input A5;
  input A5_N;
  input A6;
  input A6_N;
  input A7;
  input A7_N;
  input A8;
  input A8_N;
  input A9;
  input A9_N;
  input CLK;
  output H;
  output HB;
  reg H;
  reg HB;
  always @(CLK) if (!CLK) begin
    H = 1'b1;
    HB = 1'b1;
  end else begin
    H = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9;
    HB = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9);
  end
  specify
    (CLK => H) = (0.0, 0.0);
    (CLK => HB) = (0.0, 0.0);
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A1_N, posedge CLK, 0.0);
    $hold(posedge CLK, A1_N, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A2_N, posedge CLK, 0.0);
    $hold(posedge CLK, A2_N, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A3_N, posedge CLK, 0.0);
    $hold(posedge CLK, A3_N, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A4_N, posedge CLK, 0.0);
    $hold(posedge CLK, A4_N, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A5_N, posedge CLK, 0.0);
    $hold(posedge CLK, A5_N, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A6_N, posedge CLK, 0.0);
    $hold(posedge CLK, A6_N, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A7_N, posedge CLK, 0.0);
    $hold(posedge CLK, A7_N, 0.0);
    $setup(A8, posedge CLK, 0.0);
    $hold(posedge CLK, A8, 0.0);
    $setup(A8_N, posedge CLK, 0.0);
    $hold(posedge CLK, A8_N, 0.0);
    $setup(A9, posedge CLK, 0.0);
    $hold(posedge CLK, A9, 0.0);
    $setup(A9_N, posedge CLK, 0.0);
    $hold(posedge CLK, A9_N, 0.0);
  endspecify
endmodule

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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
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
    $setup(A1, posedge CLK, 0.0);
    $hold(posedge CLK, A1, 0.0);
    $setup(A2, posedge CLK, 0.0);
    $hold(posedge CLK, A2, 0.0);
    $setup(A3, posedge CLK, 0.0);
    $hold(posedge CLK, A3, 0.0);
    $setup(A4, posedge CLK, 0.0);
    $hold(posedge CLK, A4, 0.0);
    $setup(A5, posedge CLK, 0.0);
    $hold(posedge CLK, A5, 0.0);
    $setup(A6, posedge CLK, 0.0);
    $hold(posedge CLK, A6, 0.0);
    $setup(A7, posedge CLK, 0.0);
    $hold(posedge CLK, A7, 0.0);
    $setup(A8, posedge CLK, 0.0);
    $hold(posedge CLK, A8, 0.0);
    $setup(A9, posedge CLK, 0.0);
    $hold(posedge CLK, A9, 0.0);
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

module SDL_P (L, LB, Q, QB);
  input L;
  input LB;
  output Q;
  output QB;
  reg Q, QB;
  always @(L or LB)
    if (L && !LB) begin Q = 1'b1; QB = 1'b0; end
    else if (!L && LB) begin Q = 1'b0; QB = 1'b1; end
    else if (L && LB) begin Q = 1'b0; QB = 1'b0; end
  specify
    (L => Q) = (0.0, 0.0);
    (L => QB) = (0.0, 0.0);
    (LB => Q) = (0.0, 0.0);
    (LB => QB) = (0.0, 0.0);
  endspecify
endmodule
