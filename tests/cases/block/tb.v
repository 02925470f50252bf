// Self-checking testbench: routed gate-level "block" vs behavioural "block_rtl".
// Fixed-seed random stimulus; any mismatch (including X/Z) fails with $fatal.
`timescale 1ns / 1ps
module tb;
  reg         clk;
  reg  [7:0]  d, e;
  wire [15:0] ck_g, ck_r;
  wire [23:0] q_g, q_r;
  wire [7:0]  r_g, r_r;
  wire [3:0]  t_g, t_r;

  block_rtl u_ref (.clk(clk), .d(d), .e(e), .ck(ck_r), .q(q_r), .r(r_r),
                   .t_hi(t_r[3]), .t_lo(t_r[2]), .t_hin(t_r[1]), .t_lob(t_r[0]));
  block u_dut (.clk(clk), .d(d), .e(e), .ck(ck_g), .q(q_g), .r(r_g),
               .t_hi(t_g[3]), .t_lo(t_g[2]), .t_hin(t_g[1]), .t_lob(t_g[0]));

  wire [51:0] got = {ck_g, q_g, r_g, t_g};
  wire [51:0] exp = {ck_r, q_r, r_r, t_r};

  integer seed, i, errors, nvec;
  initial begin
    seed = 32'h0b5e_5e11;
    errors = 0;
    if (!$value$plusargs("nvec=%d", nvec)) nvec = 4000;
    for (i = 0; i < nvec; i = i + 1) begin
      {clk, d, e} = $random(seed);
      #1;
      if (got !== exp) begin
        errors = errors + 1;
        if (errors <= 10)
          $display("MISMATCH vec %0d clk=%b d=%h e=%h: got %h expected %h (diff %h)",
                   i, clk, d, e, got, exp, got ^ exp);
      end
    end
    if (errors != 0) begin
      $display("SIM FAIL: %0d of %0d vectors mismatched", errors, nvec);
      $fatal(1);
    end
    $display("SIM PASS: %0d random vectors, 52 outputs each, gate-level == RTL", nvec);
    $finish;
  end
endmodule
