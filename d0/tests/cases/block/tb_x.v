// X cases on the routed gate-level block (iverilog -gspecify, the cell
// models' timing checks active): one pclk phase = 5 ns.
//  1. A late input change: A1 of NAND3_PHS1 and of NAND3_DOM falls 2.5 ns
//     into the high phase. The models flag it (a TIMING VIOLATION line,
//     printed between the markers "late-change" and "recovery") and drive
//     H/HB (Y) to X; the SDL_N latch takes the X to Q and keeps it through
//     the precharge; a legal cycle recovers it.
//  2. An X input at the evaluation edge: A2 of NAND3_PHS1 unknown while A3
//     is 0 (the AND is 0 whatever A2 is) gives X on H/HB, and the X reaches
//     the SDL_N's Q/QB; an unknown xa[0] (A1 and, through its INV_1, A1_N
//     of XOR3_PHD1) does the same.
// Prints "XTEST PASS" or "XTEST FAIL: ..." lines; exits through $fatal on a
// failure.
`timescale 1ns / 1ps
module tb_x;
  reg         clk, pclk;
  reg  [7:0]  d, e;
  reg  [47:0] pa;
  reg  [71:0] xa;
  wire [15:0] ck;
  wire [23:0] q;
  wire [7:0]  r;
  wire        t_hi, t_lo, t_hin, t_lob, pp, ppb;
  wire [3:0]  pq, pqb, py, ph, phb;
  wire [11:0] xh, xhb, xq, xqb;

  block u_dut (.clk(clk), .d(d), .e(e), .ck(ck), .q(q), .r(r),
               .t_hi(t_hi), .t_lo(t_lo), .t_hin(t_hin), .t_lob(t_lob),
               .pclk(pclk), .pa(pa), .pq(pq), .pqb(pqb), .py(py), .pp(pp), .ppb(ppb),
               .ph(ph), .phb(phb), .xa(xa), .xh(xh), .xhb(xhb), .xq(xq), .xqb(xqb));

  integer fails;
  task want(input ok, input [8*96:1] what);
    begin
      if (ok !== 1'b1) begin
        fails = fails + 1;
        $display("XTEST FAIL at %0.3f ns: %0s (ph[0]=%b phb[0]=%b pq[0]=%b pqb[0]=%b py[0]=%b xh[0]=%b xhb[0]=%b xq[0]=%b)",
                 $realtime, what, ph[0], phb[0], pq[0], pqb[0], py[0], xh[0], xhb[0], xq[0]);
      end else
        $display("XTEST ok: %0s", what);
    end
  endtask

  initial begin
    fails = 0;
    clk = 1'b0; d = 8'h00; e = 8'h00; xa = 72'h0; pa = {48{1'b1}}; pclk = 1'b0;
    #5 pclk = 1'b1;
    #5 want(pq[0] === 1'b1 && ph[0] === 1'b1 && phb[0] === 1'b0 && py[0] === 1'b1 && xq[0] === 1'b0,
              "a legal cycle gives known outputs");
    pclk = 1'b0;
    #5 $display("XTEST MARK late-change");
    pclk = 1'b1;
    #2.5 pa[0] = 1'b0; pa[24] = 1'b0;
    #1.0 want(ph[0] === 1'bx && phb[0] === 1'bx, "late change: NAND3_PHS1 H and HB are X");
    want(pq[0] === 1'bx && pqb[0] === 1'bx, "late change: the X reaches its SDL_N Q and QB");
    want(py[0] === 1'bx, "late change: NAND3_DOM Y is X");
    #1.5 pclk = 1'b0;
    #2.5 want(ph[0] === 1'b1 && phb[0] === 1'b1 && py[0] === 1'b0, "precharged again after the late change");
    want(pq[0] === 1'bx, "the SDL_N keeps the X through the precharge");
    $display("XTEST MARK recovery");
    pa[0] = 1'b1; pa[24] = 1'b1;
    #2.5 pclk = 1'b1;
    #5 want(pq[0] === 1'b1 && pqb[0] === 1'b0 && py[0] === 1'b1, "a legal cycle recovers known outputs");
    pclk = 1'b0;
    #2.5 $display("XTEST MARK x-input");
    pa[2:0] = 3'b0x1; xa[0] = 1'bx;
    #2.5 pclk = 1'b1;
    #5 want(ph[0] === 1'bx && phb[0] === 1'bx, "X on A2 at the edge: NAND3_PHS1 H and HB are X (A3 = 0 would decide the AND)");
    want(pq[0] === 1'bx && pqb[0] === 1'bx, "X on A2 at the edge reaches SDL_N Q and QB");
    want(xh[0] === 1'bx && xhb[0] === 1'bx && xq[0] === 1'bx, "X on xa[0] at the edge: XOR3_PHD1 H, HB and its SDL_N Q are X");
    $display("XTEST MARK end");
    if (fails != 0) begin
      $display("XTEST FAIL: %0d expectation(s) not met", fails);
      $fatal(1);
    end
    $display("XTEST PASS: late input change flagged and X on H/HB/Y and Q; X input at the edge reaches Q");
    $finish;
  end
endmodule
