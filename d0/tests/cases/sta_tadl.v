// Two TADL stages for OpenSTA (flows/sta_tadl.tcl): NAND3_PHS1 u1 evaluates
// on the CLK rising edge into the SDL_N latch l1; its Q drives input A1 of
// NAND3_PHS1 u2, which evaluates on the inverted clock (half a period later,
// as the next section of a true-single-phase pipeline would) into l2.
// Same-phase cascades race: u2's inputs must hold through its evaluation
// (hold_rising ~ the high phase), and l1 changes during it.
module sta_tadl (clk, a1, a2, a3, b2, b3, q, qb);
  input clk, a1, a2, a3, b2, b3;
  output q, qb;
  wire h1, hb1, q1, qb1, clkb, h2, hb2;
  NAND3_PHS1 u1 (.A1(a1), .A2(a2), .A3(a3), .CLK(clk), .H(h1), .HB(hb1));
  SDL_N l1 (.H(h1), .HB(hb1), .Q(q1), .QB(qb1));
  INV_1 ck (.A(clk), .Y(clkb));
  NAND3_PHS1 u2 (.A1(q1), .A2(b2), .A3(b3), .CLK(clkb), .H(h2), .HB(hb2));
  SDL_N l2 (.H(h2), .HB(hb2), .Q(q), .QB(qb));
endmodule
