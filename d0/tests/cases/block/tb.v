// Self-checking testbench: routed gate-level "block" vs behavioural "block_rtl".
// Fixed-seed random stimulus; any mismatch (including X/Z) fails with $fatal.
// Run with the cell models' specify delays (iverilog -gspecify): each step
// lasts +half=NS (default 5 ns, one pclk phase), the outputs are compared at
// its end; pclk falls (precharge) at a step, the clocked data change a
// quarter period later (CLK low, away from both edges), pclk rises the
// step after. The models' timing checks must stay silent on this
// stimulus. Delays must show: at 1 ps after the step's input change some
// outputs must still differ from the (zero-delay) reference in some steps.
`timescale 1ns / 1ps
module tb;
  reg         clk;
  reg  [7:0]  d, e;
  wire [15:0] ck_g, ck_r;
  wire [23:0] q_g, q_r;
  wire [7:0]  r_g, r_r;
  wire [3:0]  t_g, t_r;
  reg         pclk;
  reg  [47:0] pa;
  wire [21:0] p_g, p_r;   // {ph, phb, pq, pqb, py, pp, ppb}
  reg  [71:0] xa;
  wire [47:0] x_g, x_r;   // {xh, xhb, xq, xqb}

  block_rtl u_ref (.clk(clk), .d(d), .e(e), .ck(ck_r), .q(q_r), .r(r_r),
                   .t_hi(t_r[3]), .t_lo(t_r[2]), .t_hin(t_r[1]), .t_lob(t_r[0]),
                   .pclk(pclk), .pa(pa), .pq(p_r[13:10]), .pqb(p_r[9:6]), .py(p_r[5:2]),
                   .pp(p_r[1]), .ppb(p_r[0]), .ph(p_r[21:18]), .phb(p_r[17:14]),
                   .xa(xa), .xh(x_r[47:36]), .xhb(x_r[35:24]), .xq(x_r[23:12]), .xqb(x_r[11:0]));
  block u_dut (.clk(clk), .d(d), .e(e), .ck(ck_g), .q(q_g), .r(r_g),
               .t_hi(t_g[3]), .t_lo(t_g[2]), .t_hin(t_g[1]), .t_lob(t_g[0]),
               .pclk(pclk), .pa(pa), .pq(p_g[13:10]), .pqb(p_g[9:6]), .py(p_g[5:2]),
               .pp(p_g[1]), .ppb(p_g[0]), .ph(p_g[21:18]), .phb(p_g[17:14]),
               .xa(xa), .xh(x_g[47:36]), .xhb(x_g[35:24]), .xq(x_g[23:12]), .xqb(x_g[11:0]));

  wire [121:0] got = {ck_g, q_g, r_g, t_g, p_g, x_g};
  wire [121:0] exp = {ck_r, q_r, r_r, t_r, p_r, x_r};

  // The latest change of any gate-level output, for the settling time.
  real t_last, t_step, settle;
  always @(got) t_last = $realtime;

  integer seed, i, errors, nvec, lagging;
  real half;
  initial begin
    seed = 32'h0b5e_5e11;
    errors = 0;
    lagging = 0;
    settle = 0.0;
    if (!$value$plusargs("nvec=%d", nvec)) nvec = 4000;
    if (!$value$plusargs("half=%f", half)) half = 5.0;
    for (i = 0; i < nvec; i = i + 1) begin
      {clk, d, e} = $random(seed);
      t_step = $realtime;
      if (i % 2 == 0) pclk = 1'b0;
      else pclk = 1'b1;
      #0.001;
      if (got !== exp) lagging = lagging + 1;
      if (i % 2 == 0) begin
        #(half / 2 - 0.001);
        pa = {$random(seed), $random(seed)};
        xa = {$random(seed), $random(seed), $random(seed)};
        #(half / 2);
      end else
        #(half - 0.001);
      if (t_last - t_step > settle) settle = t_last - t_step;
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
    if (lagging == 0) begin
      $display("SIM FAIL: no output lags its inputs (no specify delays took effect)");
      $fatal(1);
    end
    $display("SIM PASS: %0d random vectors, 122 outputs each, gate-level == RTL at the end of each %0.1f ns step", nvec, half);
    $display("SIM DELAYS: in %0d of %0d steps outputs still differed 1 ps after the input change; latest output change %0.3f ns into a step", lagging, nvec, settle);
    $finish;
  end
endmodule
