// branchsense cell models (generated; do not edit)
// Timing: branchsense_typ_1p20V_25C.lib, tables read at 0.0800 ns transition and 0.00300 pF load (interpolated);
// timing-check limits below 0 written as 0. Icarus: see the __ICARUS__ blocks.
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3;
      hb_r = ~(A1 ^ A2 ^ A3);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.182, 0.135);
    (CLK => HB) = (0.163, 0.120);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.86, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.86, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.86, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.86, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.82, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.82, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.82, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.82, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.72, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.69, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.69, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.72, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1, 1.86)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1, 1.86)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1_N, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1_N, 1.86)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1_N, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1_N, 1.86)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A2, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A2, 1.82)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A2, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A2, 1.82)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A2_N, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A2_N, 1.82)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A2_N, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A2_N, 1.82)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A3, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A3, 1.72)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, negedge A3, 1.69)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, negedge A3, 1.69)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, posedge A3_N, 1.69)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, posedge A3_N, 1.69)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, negedge A3_N, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, negedge A3_N, 1.72)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.222, 0.247);
    (CLK => HB) = (0.199, 0.226);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.85, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.84, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.84, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.85, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.79, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.79, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.79, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.79, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.74, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.71, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.71, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.74, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.41, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.32, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.32, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.41, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 0.359, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.309, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 0.309, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 0.359, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2, 1.79)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A2, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A2, 1.79)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2_N, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2_N, 1.79)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A2_N, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A2_N, 1.79)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A3, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A3, 1.74)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A3, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A3, 1.71)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A3_N, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A3_N, 1.71)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A3_N, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A3_N, 1.74)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, posedge A4, 1.41)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, posedge A4, 1.41)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, negedge A4, 1.32)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, negedge A4, 1.32)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, posedge A4_N, 1.32)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, posedge A4_N, 1.32)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, negedge A4_N, 1.41)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, negedge A4_N, 1.41)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.359) violation("$hold(posedge CLK, posedge A5, 0.359)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.359) violation("$hold(posedge CLK, posedge A5, 0.359)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.309) violation("$hold(posedge CLK, negedge A5, 0.309)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.309) violation("$hold(posedge CLK, negedge A5, 0.309)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.309) violation("$hold(posedge CLK, posedge A5_N, 0.309)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.309) violation("$hold(posedge CLK, posedge A5_N, 0.309)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.359) violation("$hold(posedge CLK, negedge A5_N, 0.359)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.359) violation("$hold(posedge CLK, negedge A5_N, 0.359)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.249, 0.393);
    (CLK => HB) = (0.225, 0.364);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.85, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.84, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.84, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.85, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.77, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.76, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.76, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.77, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.70, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.67, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.67, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.70, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.61, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.58, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.58, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.61, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 0.769, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.684, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 0.684, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 0.769, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 0.524, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.454, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 0.454, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 0.524, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 0.419, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.354, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 0.354, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 0.419, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A2, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A2, 1.77)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, negedge A2, 1.76)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, negedge A2, 1.76)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A2_N, 1.76)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A2_N, 1.76)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A2_N, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A2_N, 1.77)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A3, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A3, 1.70)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, negedge A3, 1.67)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, negedge A3, 1.67)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A3_N, 1.67)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A3_N, 1.67)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A3_N, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A3_N, 1.70)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A4, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A4, 1.61)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, negedge A4, 1.58)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, negedge A4, 1.58)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, posedge A4_N, 1.58)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, posedge A4_N, 1.58)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A4_N, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A4_N, 1.61)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.769) violation("$hold(posedge CLK, posedge A5, 0.769)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.769) violation("$hold(posedge CLK, posedge A5, 0.769)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.684) violation("$hold(posedge CLK, negedge A5, 0.684)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.684) violation("$hold(posedge CLK, negedge A5, 0.684)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.684) violation("$hold(posedge CLK, posedge A5_N, 0.684)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.684) violation("$hold(posedge CLK, posedge A5_N, 0.684)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.769) violation("$hold(posedge CLK, negedge A5_N, 0.769)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.769) violation("$hold(posedge CLK, negedge A5_N, 0.769)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.524) violation("$hold(posedge CLK, posedge A6, 0.524)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.524) violation("$hold(posedge CLK, posedge A6, 0.524)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.454) violation("$hold(posedge CLK, negedge A6, 0.454)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.454) violation("$hold(posedge CLK, negedge A6, 0.454)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.454) violation("$hold(posedge CLK, posedge A6_N, 0.454)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.454) violation("$hold(posedge CLK, posedge A6_N, 0.454)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.524) violation("$hold(posedge CLK, negedge A6_N, 0.524)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.524) violation("$hold(posedge CLK, negedge A6_N, 0.524)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.419) violation("$hold(posedge CLK, posedge A7, 0.419)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.419) violation("$hold(posedge CLK, posedge A7, 0.419)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.354) violation("$hold(posedge CLK, negedge A7, 0.354)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.354) violation("$hold(posedge CLK, negedge A7, 0.354)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.354) violation("$hold(posedge CLK, posedge A7_N, 0.354)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.354) violation("$hold(posedge CLK, posedge A7_N, 0.354)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.419) violation("$hold(posedge CLK, negedge A7_N, 0.419)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.419) violation("$hold(posedge CLK, negedge A7_N, 0.419)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N, A8 ^ A8_N, A9 ^ A9_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.265, 0.572);
    (CLK => HB) = (0.240, 0.534);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.85, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.84, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.84, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.85, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.75, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.74, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.74, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.75, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.65, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.61, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.61, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.65, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.54, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.51, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.51, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.54, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.37, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 1.31, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 1.31, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 1.37, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 0.929, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.834, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 0.834, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 0.929, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 0.709, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.609, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 0.609, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 0.709, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
    $setup(posedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8, 0.599, notifier);
    $nochange(posedge CLK, posedge A8, 0, 0, notifier);
    $setup(negedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8, 0.504, notifier);
    $nochange(posedge CLK, negedge A8, 0, 0, notifier);
    $setup(posedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8_N, 0.504, notifier);
    $nochange(posedge CLK, posedge A8_N, 0, 0, notifier);
    $setup(negedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8_N, 0.599, notifier);
    $nochange(posedge CLK, negedge A8_N, 0, 0, notifier);
    $setup(posedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9, 0.494, notifier);
    $nochange(posedge CLK, posedge A9, 0, 0, notifier);
    $setup(negedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9, 0.399, notifier);
    $nochange(posedge CLK, negedge A9, 0, 0, notifier);
    $setup(posedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9_N, 0.399, notifier);
    $nochange(posedge CLK, posedge A9_N, 0, 0, notifier);
    $setup(negedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9_N, 0.494, notifier);
    $nochange(posedge CLK, negedge A9_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  real t_A8_r, t_A8_f;
  initial begin t_A8_r = -1.0e9; t_A8_f = -1.0e9; end
  real t_A8_N_r, t_A8_N_f;
  initial begin t_A8_N_r = -1.0e9; t_A8_N_f = -1.0e9; end
  real t_A9_r, t_A9_f;
  initial begin t_A9_r = -1.0e9; t_A9_f = -1.0e9; end
  real t_A9_N_r, t_A9_N_f;
  initial begin t_A9_N_r = -1.0e9; t_A9_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_r < 0.634) violation("$setup(posedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_f < 0.634) violation("$setup(negedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_r < 0.634) violation("$setup(posedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_f < 0.634) violation("$setup(negedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_r < 0.634) violation("$setup(posedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_f < 0.634) violation("$setup(negedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_r < 0.634) violation("$setup(posedge A9_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_f < 0.634) violation("$setup(negedge A9_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1, 1.85)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, negedge A1, 1.84)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.84) violation("$hold(posedge CLK, posedge A1_N, 1.84)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1_N, 1.85)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A2, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A2, 1.75)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A2, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A2, 1.74)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A2_N, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A2_N, 1.74)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, negedge A2_N, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, negedge A2_N, 1.75)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A3, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A3, 1.65)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A3, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A3, 1.61)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A3_N, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A3_N, 1.61)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A3_N, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A3_N, 1.65)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, posedge A4, 1.54)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, posedge A4, 1.54)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, negedge A4, 1.51)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, negedge A4, 1.51)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, posedge A4_N, 1.51)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, posedge A4_N, 1.51)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, negedge A4_N, 1.54)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, negedge A4_N, 1.54)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.37) violation("$hold(posedge CLK, posedge A5, 1.37)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.37) violation("$hold(posedge CLK, posedge A5, 1.37)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.31) violation("$hold(posedge CLK, negedge A5, 1.31)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.31) violation("$hold(posedge CLK, negedge A5, 1.31)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.31) violation("$hold(posedge CLK, posedge A5_N, 1.31)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.31) violation("$hold(posedge CLK, posedge A5_N, 1.31)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.37) violation("$hold(posedge CLK, negedge A5_N, 1.37)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.37) violation("$hold(posedge CLK, negedge A5_N, 1.37)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.929) violation("$hold(posedge CLK, posedge A6, 0.929)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.929) violation("$hold(posedge CLK, posedge A6, 0.929)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.834) violation("$hold(posedge CLK, negedge A6, 0.834)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.834) violation("$hold(posedge CLK, negedge A6, 0.834)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.834) violation("$hold(posedge CLK, posedge A6_N, 0.834)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.834) violation("$hold(posedge CLK, posedge A6_N, 0.834)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.929) violation("$hold(posedge CLK, negedge A6_N, 0.929)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.929) violation("$hold(posedge CLK, negedge A6_N, 0.929)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.709) violation("$hold(posedge CLK, posedge A7, 0.709)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.709) violation("$hold(posedge CLK, posedge A7, 0.709)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.609) violation("$hold(posedge CLK, negedge A7, 0.609)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.609) violation("$hold(posedge CLK, negedge A7, 0.609)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.609) violation("$hold(posedge CLK, posedge A7_N, 0.609)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.609) violation("$hold(posedge CLK, posedge A7_N, 0.609)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.709) violation("$hold(posedge CLK, negedge A7_N, 0.709)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.709) violation("$hold(posedge CLK, negedge A7_N, 0.709)");
    end
  end
  always @(A8) begin
    if (A8 !== 1'b0) begin
      t_A8_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.599) violation("$hold(posedge CLK, posedge A8, 0.599)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.599) violation("$hold(posedge CLK, posedge A8, 0.599)");
    end
    if (A8 !== 1'b1) begin
      t_A8_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.504) violation("$hold(posedge CLK, negedge A8, 0.504)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.504) violation("$hold(posedge CLK, negedge A8, 0.504)");
    end
  end
  always @(A8_N) begin
    if (A8_N !== 1'b0) begin
      t_A8_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.504) violation("$hold(posedge CLK, posedge A8_N, 0.504)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.504) violation("$hold(posedge CLK, posedge A8_N, 0.504)");
    end
    if (A8_N !== 1'b1) begin
      t_A8_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.599) violation("$hold(posedge CLK, negedge A8_N, 0.599)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.599) violation("$hold(posedge CLK, negedge A8_N, 0.599)");
    end
  end
  always @(A9) begin
    if (A9 !== 1'b0) begin
      t_A9_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.494) violation("$hold(posedge CLK, posedge A9, 0.494)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.494) violation("$hold(posedge CLK, posedge A9, 0.494)");
    end
    if (A9 !== 1'b1) begin
      t_A9_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.399) violation("$hold(posedge CLK, negedge A9, 0.399)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.399) violation("$hold(posedge CLK, negedge A9, 0.399)");
    end
  end
  always @(A9_N) begin
    if (A9_N !== 1'b0) begin
      t_A9_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.399) violation("$hold(posedge CLK, posedge A9_N, 0.399)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.399) violation("$hold(posedge CLK, posedge A9_N, 0.399)");
    end
    if (A9_N !== 1'b1) begin
      t_A9_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.494) violation("$hold(posedge CLK, negedge A9_N, 0.494)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.494) violation("$hold(posedge CLK, negedge A9_N, 0.494)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N} === 1'b1) begin
      h_r = A1 & A2 & A3;
      hb_r = ~(A1 & A2 & A3);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.155, 0.0889);
    (CLK => HB) = (0.124, 0.109);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.74, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.85, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.85, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.74, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.71, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.85, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.85, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.71, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.70, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.85, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.85, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.70, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A1, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A1, 1.74)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A1, 1.85)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A1_N, 1.85)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A1_N, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A1_N, 1.74)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A2, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A2, 1.85)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A2_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A2_N, 1.85)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A3, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A3, 1.70)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A3, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, negedge A3, 1.85)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A3_N, 1.85)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.85) violation("$hold(posedge CLK, posedge A3_N, 1.85)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A3_N, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A3_N, 1.70)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N} === 1'b1) begin
      h_r = A1 & A2 & A3 & A4 & A5;
      hb_r = ~(A1 & A2 & A3 & A4 & A5);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.237, 0.0894);
    (CLK => HB) = (0.171, 0.147);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.73, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.86, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.86, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.73, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.70, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.87, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.70, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.68, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.87, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.68, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.66, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.86, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.86, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.66, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.66, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 1.86, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 1.86, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 1.66, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A1, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A1, 1.73)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A1, 1.86)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1_N, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A1_N, 1.86)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, negedge A1_N, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, negedge A1_N, 1.73)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2, 1.70)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A2_N, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A2_N, 1.70)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A3, 1.68)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A3, 1.68)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, negedge A3_N, 1.68)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, negedge A3_N, 1.68)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A4, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A4, 1.66)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A4, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A4, 1.86)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A4_N, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A4_N, 1.86)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, negedge A4_N, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, negedge A4_N, 1.66)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A5, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A5, 1.66)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A5, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, negedge A5, 1.86)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A5_N, 1.86)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.86) violation("$hold(posedge CLK, posedge A5_N, 1.86)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, negedge A5_N, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, negedge A5_N, 1.66)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N} === 1'b1) begin
      h_r = A1 & A2 & A3 & A4 & A5 & A6 & A7;
      hb_r = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.348, 0.0913);
    (CLK => HB) = (0.231, 0.195);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.79, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.87, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.79, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.71, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.87, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.71, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.67, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.87, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.67, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.65, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.87, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.65, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.63, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 1.87, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 1.63, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.62, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 1.87, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 1.62, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.61, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 1.87, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 1.61, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A1, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A1, 1.79)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A1, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A1, 1.87)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A1_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A1_N, 1.87)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A1_N, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A1_N, 1.79)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A3, 1.67)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A3, 1.67)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, negedge A3_N, 1.67)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, negedge A3_N, 1.67)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A4, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A4, 1.65)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A4, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A4, 1.87)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A4_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A4_N, 1.87)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A4_N, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A4_N, 1.65)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A5, 1.63)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A5, 1.63)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A5, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A5, 1.87)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A5_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A5_N, 1.87)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, negedge A5_N, 1.63)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, negedge A5_N, 1.63)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.62) violation("$hold(posedge CLK, posedge A6, 1.62)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.62) violation("$hold(posedge CLK, posedge A6, 1.62)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A6, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A6, 1.87)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A6_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A6_N, 1.87)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.62) violation("$hold(posedge CLK, negedge A6_N, 1.62)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.62) violation("$hold(posedge CLK, negedge A6_N, 1.62)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A7, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A7, 1.61)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A7, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A7, 1.87)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A7_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A7_N, 1.87)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A7_N, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A7_N, 1.61)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N, A8 ^ A8_N, A9 ^ A9_N} === 1'b1) begin
      h_r = A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9;
      hb_r = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.408, 0.0972);
    (CLK => HB) = (0.274, 0.258);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.65, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.87, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.65, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.45, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.87, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.45, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.38, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.87, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.38, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.36, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 1.87, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 1.36, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.32, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 1.87, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 1.32, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.30, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 1.87, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 1.30, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.29, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 1.87, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 1.29, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
    $setup(posedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8, 1.27, notifier);
    $nochange(posedge CLK, posedge A8, 0, 0, notifier);
    $setup(negedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8, 1.87, notifier);
    $nochange(posedge CLK, negedge A8, 0, 0, notifier);
    $setup(posedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A8_N, 0, 0, notifier);
    $setup(negedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8_N, 1.27, notifier);
    $nochange(posedge CLK, negedge A8_N, 0, 0, notifier);
    $setup(posedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9, 1.27, notifier);
    $nochange(posedge CLK, posedge A9, 0, 0, notifier);
    $setup(negedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9, 1.87, notifier);
    $nochange(posedge CLK, negedge A9, 0, 0, notifier);
    $setup(posedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9_N, 1.87, notifier);
    $nochange(posedge CLK, posedge A9_N, 0, 0, notifier);
    $setup(negedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9_N, 1.27, notifier);
    $nochange(posedge CLK, negedge A9_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  real t_A8_r, t_A8_f;
  initial begin t_A8_r = -1.0e9; t_A8_f = -1.0e9; end
  real t_A8_N_r, t_A8_N_f;
  initial begin t_A8_N_r = -1.0e9; t_A8_N_f = -1.0e9; end
  real t_A9_r, t_A9_f;
  initial begin t_A9_r = -1.0e9; t_A9_f = -1.0e9; end
  real t_A9_N_r, t_A9_N_f;
  initial begin t_A9_N_r = -1.0e9; t_A9_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_r < 0.634) violation("$setup(posedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_f < 0.634) violation("$setup(negedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_r < 0.634) violation("$setup(posedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_f < 0.634) violation("$setup(negedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_r < 0.634) violation("$setup(posedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_f < 0.634) violation("$setup(negedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_r < 0.634) violation("$setup(posedge A9_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_f < 0.634) violation("$setup(negedge A9_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A1, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A1, 1.65)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A1, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A1, 1.87)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A1_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A1_N, 1.87)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A1_N, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, negedge A1_N, 1.65)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, posedge A2, 1.45)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, posedge A2, 1.45)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A2, 1.87)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A2_N, 1.87)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, negedge A2_N, 1.45)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, negedge A2_N, 1.45)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.38) violation("$hold(posedge CLK, posedge A3, 1.38)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.38) violation("$hold(posedge CLK, posedge A3, 1.38)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A3, 1.87)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A3_N, 1.87)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.38) violation("$hold(posedge CLK, negedge A3_N, 1.38)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.38) violation("$hold(posedge CLK, negedge A3_N, 1.38)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.36) violation("$hold(posedge CLK, posedge A4, 1.36)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.36) violation("$hold(posedge CLK, posedge A4, 1.36)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A4, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A4, 1.87)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A4_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A4_N, 1.87)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.36) violation("$hold(posedge CLK, negedge A4_N, 1.36)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.36) violation("$hold(posedge CLK, negedge A4_N, 1.36)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, posedge A5, 1.32)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, posedge A5, 1.32)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A5, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A5, 1.87)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A5_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A5_N, 1.87)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, negedge A5_N, 1.32)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.32) violation("$hold(posedge CLK, negedge A5_N, 1.32)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.30) violation("$hold(posedge CLK, posedge A6, 1.30)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.30) violation("$hold(posedge CLK, posedge A6, 1.30)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A6, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A6, 1.87)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A6_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A6_N, 1.87)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.30) violation("$hold(posedge CLK, negedge A6_N, 1.30)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.30) violation("$hold(posedge CLK, negedge A6_N, 1.30)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.29) violation("$hold(posedge CLK, posedge A7, 1.29)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.29) violation("$hold(posedge CLK, posedge A7, 1.29)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A7, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A7, 1.87)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A7_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A7_N, 1.87)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.29) violation("$hold(posedge CLK, negedge A7_N, 1.29)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.29) violation("$hold(posedge CLK, negedge A7_N, 1.29)");
    end
  end
  always @(A8) begin
    if (A8 !== 1'b0) begin
      t_A8_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, posedge A8, 1.27)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, posedge A8, 1.27)");
    end
    if (A8 !== 1'b1) begin
      t_A8_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A8, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A8, 1.87)");
    end
  end
  always @(A8_N) begin
    if (A8_N !== 1'b0) begin
      t_A8_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A8_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A8_N, 1.87)");
    end
    if (A8_N !== 1'b1) begin
      t_A8_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, negedge A8_N, 1.27)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, negedge A8_N, 1.27)");
    end
  end
  always @(A9) begin
    if (A9 !== 1'b0) begin
      t_A9_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, posedge A9, 1.27)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, posedge A9, 1.27)");
    end
    if (A9 !== 1'b1) begin
      t_A9_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A9, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, negedge A9, 1.87)");
    end
  end
  always @(A9_N) begin
    if (A9_N !== 1'b0) begin
      t_A9_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A9_N, 1.87)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.87) violation("$hold(posedge CLK, posedge A9_N, 1.87)");
    end
    if (A9_N !== 1'b1) begin
      t_A9_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, negedge A9_N, 1.27)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.27) violation("$hold(posedge CLK, negedge A9_N, 1.27)");
    end
  end
`endif
endmodule

module NAND3_DOM (A1, A2, A3, CLK, Y);
  input A1;
  input A2;
  input A3;
  input CLK;
  output Y;
  reg y_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK or A1 or A2 or A3) begin
    if (CLK === 1'b0) begin
      y_r = 1'b0;
    end else if (CLK === 1'b1 && clk_q !== 1'b1 && (clk_q !== 1'b0 || ^{A1, A2, A3} === 1'bx)) begin
      y_r = 1'bx;
    end else if (CLK === 1'b1) begin
      if ((A1 & A2 & A3) === 1'b1) y_r = 1'b1;
      else if ((A1 & A2 & A3) !== 1'b0 && y_r !== 1'b1) y_r = 1'bx;
    end else begin
      y_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin y_r = 1'bx; end
  buf (Y, y_r);
  specify
    (CLK => Y) = (0.183, 0.161);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.82, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.164, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.81, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.154, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.80, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.154, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A1, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A1, 1.82)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.164) violation("$hold(posedge CLK, negedge A1, 0.164)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.164) violation("$hold(posedge CLK, negedge A1, 0.164)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.81) violation("$hold(posedge CLK, posedge A2, 1.81)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.81) violation("$hold(posedge CLK, posedge A2, 1.81)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.154) violation("$hold(posedge CLK, negedge A2, 0.154)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.154) violation("$hold(posedge CLK, negedge A2, 0.154)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A3, 1.80)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A3, 1.80)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.154) violation("$hold(posedge CLK, negedge A3, 0.154)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.154) violation("$hold(posedge CLK, negedge A3, 0.154)");
    end
  end
`endif
endmodule

module NAND5_DOM (A1, A2, A3, A4, A5, CLK, Y);
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input CLK;
  output Y;
  reg y_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK or A1 or A2 or A3 or A4 or A5) begin
    if (CLK === 1'b0) begin
      y_r = 1'b0;
    end else if (CLK === 1'b1 && clk_q !== 1'b1 && (clk_q !== 1'b0 || ^{A1, A2, A3, A4, A5} === 1'bx)) begin
      y_r = 1'bx;
    end else if (CLK === 1'b1) begin
      if ((A1 & A2 & A3 & A4 & A5) === 1'b1) y_r = 1'b1;
      else if ((A1 & A2 & A3 & A4 & A5) !== 1'b0 && y_r !== 1'b1) y_r = 1'bx;
    end else begin
      y_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin y_r = 1'bx; end
  buf (Y, y_r);
  specify
    (CLK => Y) = (0.227, 0.210);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.83, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.193, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.80, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.188, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.79, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.183, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.77, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.178, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.77, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.173, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.193) violation("$hold(posedge CLK, negedge A1, 0.193)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.193) violation("$hold(posedge CLK, negedge A1, 0.193)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A2, 1.80)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A2, 1.80)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.188) violation("$hold(posedge CLK, negedge A2, 0.188)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.188) violation("$hold(posedge CLK, negedge A2, 0.188)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A3, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A3, 1.79)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.183) violation("$hold(posedge CLK, negedge A3, 0.183)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.183) violation("$hold(posedge CLK, negedge A3, 0.183)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A4, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A4, 1.77)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.178) violation("$hold(posedge CLK, negedge A4, 0.178)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.178) violation("$hold(posedge CLK, negedge A4, 0.178)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A5, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A5, 1.77)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.173) violation("$hold(posedge CLK, negedge A5, 0.173)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.173) violation("$hold(posedge CLK, negedge A5, 0.173)");
    end
  end
`endif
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
  reg y_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK or A1 or A2 or A3 or A4 or A5 or A6 or A7) begin
    if (CLK === 1'b0) begin
      y_r = 1'b0;
    end else if (CLK === 1'b1 && clk_q !== 1'b1 && (clk_q !== 1'b0 || ^{A1, A2, A3, A4, A5, A6, A7} === 1'bx)) begin
      y_r = 1'bx;
    end else if (CLK === 1'b1) begin
      if ((A1 & A2 & A3 & A4 & A5 & A6 & A7) === 1'b1) y_r = 1'b1;
      else if ((A1 & A2 & A3 & A4 & A5 & A6 & A7) !== 1'b0 && y_r !== 1'b1) y_r = 1'bx;
    end else begin
      y_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin y_r = 1'bx; end
  buf (Y, y_r);
  specify
    (CLK => Y) = (0.281, 0.273);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.83, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.242, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.80, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.232, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.77, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.222, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.75, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.217, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.73, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.212, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.72, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.202, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.72, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.197, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.242) violation("$hold(posedge CLK, negedge A1, 0.242)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.242) violation("$hold(posedge CLK, negedge A1, 0.242)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A2, 1.80)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A2, 1.80)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.232) violation("$hold(posedge CLK, negedge A2, 0.232)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.232) violation("$hold(posedge CLK, negedge A2, 0.232)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A3, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A3, 1.77)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.222) violation("$hold(posedge CLK, negedge A3, 0.222)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.222) violation("$hold(posedge CLK, negedge A3, 0.222)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A4, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A4, 1.75)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.217) violation("$hold(posedge CLK, negedge A4, 0.217)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.217) violation("$hold(posedge CLK, negedge A4, 0.217)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A5, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A5, 1.73)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.212) violation("$hold(posedge CLK, negedge A5, 0.212)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.212) violation("$hold(posedge CLK, negedge A5, 0.212)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A6, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A6, 1.72)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.202) violation("$hold(posedge CLK, negedge A6, 0.202)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.202) violation("$hold(posedge CLK, negedge A6, 0.202)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A7, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A7, 1.72)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.197) violation("$hold(posedge CLK, negedge A7, 0.197)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.197) violation("$hold(posedge CLK, negedge A7, 0.197)");
    end
  end
`endif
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
  reg y_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK or A1 or A2 or A3 or A4 or A5 or A6 or A7 or A8 or A9) begin
    if (CLK === 1'b0) begin
      y_r = 1'b0;
    end else if (CLK === 1'b1 && clk_q !== 1'b1 && (clk_q !== 1'b0 || ^{A1, A2, A3, A4, A5, A6, A7, A8, A9} === 1'bx)) begin
      y_r = 1'bx;
    end else if (CLK === 1'b1) begin
      if ((A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9) === 1'b1) y_r = 1'b1;
      else if ((A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9) !== 1'b0 && y_r !== 1'b1) y_r = 1'bx;
    end else begin
      y_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin y_r = 1'bx; end
  buf (Y, y_r);
  specify
    (CLK => Y) = (0.355, 0.322);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.83, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.301, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.79, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.296, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.76, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.286, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.73, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.281, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.70, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.271, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.68, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.261, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.67, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.251, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8, 1.65, notifier);
    $nochange(posedge CLK, posedge A8, 0, 0, notifier);
    $setup(negedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8, 0.241, notifier);
    $nochange(posedge CLK, negedge A8, 0, 0, notifier);
    $setup(posedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9, 1.66, notifier);
    $nochange(posedge CLK, posedge A9, 0, 0, notifier);
    $setup(negedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9, 0.236, notifier);
    $nochange(posedge CLK, negedge A9, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A8_r, t_A8_f;
  initial begin t_A8_r = -1.0e9; t_A8_f = -1.0e9; end
  real t_A9_r, t_A9_f;
  initial begin t_A9_r = -1.0e9; t_A9_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A8_r < 0.634) violation("$setup(posedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_f < 0.634) violation("$setup(negedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A9_r < 0.634) violation("$setup(posedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_f < 0.634) violation("$setup(negedge A9, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.301) violation("$hold(posedge CLK, negedge A1, 0.301)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.301) violation("$hold(posedge CLK, negedge A1, 0.301)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A2, 1.79)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.296) violation("$hold(posedge CLK, negedge A2, 0.296)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.296) violation("$hold(posedge CLK, negedge A2, 0.296)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A3, 1.76)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A3, 1.76)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.286) violation("$hold(posedge CLK, negedge A3, 0.286)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.286) violation("$hold(posedge CLK, negedge A3, 0.286)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A4, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A4, 1.73)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.281) violation("$hold(posedge CLK, negedge A4, 0.281)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.281) violation("$hold(posedge CLK, negedge A4, 0.281)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A5, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A5, 1.70)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.271) violation("$hold(posedge CLK, negedge A5, 0.271)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.271) violation("$hold(posedge CLK, negedge A5, 0.271)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A6, 1.68)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A6, 1.68)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.261) violation("$hold(posedge CLK, negedge A6, 0.261)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.261) violation("$hold(posedge CLK, negedge A6, 0.261)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A7, 1.67)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.67) violation("$hold(posedge CLK, posedge A7, 1.67)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.251) violation("$hold(posedge CLK, negedge A7, 0.251)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.251) violation("$hold(posedge CLK, negedge A7, 0.251)");
    end
  end
  always @(A8) begin
    if (A8 !== 1'b0) begin
      t_A8_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A8, 1.65)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.65) violation("$hold(posedge CLK, posedge A8, 1.65)");
    end
    if (A8 !== 1'b1) begin
      t_A8_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.241) violation("$hold(posedge CLK, negedge A8, 0.241)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.241) violation("$hold(posedge CLK, negedge A8, 0.241)");
    end
  end
  always @(A9) begin
    if (A9 !== 1'b0) begin
      t_A9_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A9, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A9, 1.66)");
    end
    if (A9 !== 1'b1) begin
      t_A9_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.236) violation("$hold(posedge CLK, negedge A9, 0.236)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.236) violation("$hold(posedge CLK, negedge A9, 0.236)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3;
      hb_r = ~(A1 ^ A2 ^ A3);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.251, 0.161);
    (CLK => HB) = (0.221, 0.143);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.83, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.82, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.82, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.83, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.78, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.77, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.77, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.78, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.73, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.72, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.72, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.73, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, posedge A1, 1.83)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A1, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, negedge A1, 1.82)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A1_N, 1.82)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.82) violation("$hold(posedge CLK, posedge A1_N, 1.82)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, negedge A1_N, 1.83)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.83) violation("$hold(posedge CLK, negedge A1_N, 1.83)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, posedge A2, 1.78)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, posedge A2, 1.78)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A2, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A2, 1.77)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A2_N, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A2_N, 1.77)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, negedge A2_N, 1.78)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, negedge A2_N, 1.78)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A3, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A3, 1.73)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, negedge A3, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, negedge A3, 1.72)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A3_N, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A3_N, 1.72)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, negedge A3_N, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, negedge A3_N, 1.73)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.314, 0.287);
    (CLK => HB) = (0.281, 0.259);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.80, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.79, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.79, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.80, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.71, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.70, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.70, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.71, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.35, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 1.20, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 1.20, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 1.35, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 0.530, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.460, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 0.460, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 0.530, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 0.435, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.375, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 0.375, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 0.435, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A1, 1.80)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, posedge A1, 1.80)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A1, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, negedge A1, 1.79)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A1_N, 1.79)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.79) violation("$hold(posedge CLK, posedge A1_N, 1.79)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, negedge A1_N, 1.80)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.80) violation("$hold(posedge CLK, negedge A1_N, 1.80)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A2, 1.71)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A2, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, negedge A2, 1.70)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2_N, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2_N, 1.70)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, negedge A2_N, 1.71)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.35) violation("$hold(posedge CLK, posedge A3, 1.35)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.35) violation("$hold(posedge CLK, posedge A3, 1.35)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.20) violation("$hold(posedge CLK, negedge A3, 1.20)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.20) violation("$hold(posedge CLK, negedge A3, 1.20)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.20) violation("$hold(posedge CLK, posedge A3_N, 1.20)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.20) violation("$hold(posedge CLK, posedge A3_N, 1.20)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.35) violation("$hold(posedge CLK, negedge A3_N, 1.35)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.35) violation("$hold(posedge CLK, negedge A3_N, 1.35)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.530) violation("$hold(posedge CLK, posedge A4, 0.530)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.530) violation("$hold(posedge CLK, posedge A4, 0.530)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.460) violation("$hold(posedge CLK, negedge A4, 0.460)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.460) violation("$hold(posedge CLK, negedge A4, 0.460)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.460) violation("$hold(posedge CLK, posedge A4_N, 0.460)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.460) violation("$hold(posedge CLK, posedge A4_N, 0.460)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.530) violation("$hold(posedge CLK, negedge A4_N, 0.530)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.530) violation("$hold(posedge CLK, negedge A4_N, 0.530)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.435) violation("$hold(posedge CLK, posedge A5, 0.435)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.435) violation("$hold(posedge CLK, posedge A5, 0.435)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.375) violation("$hold(posedge CLK, negedge A5, 0.375)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.375) violation("$hold(posedge CLK, negedge A5, 0.375)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.375) violation("$hold(posedge CLK, posedge A5_N, 0.375)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.375) violation("$hold(posedge CLK, posedge A5_N, 0.375)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.435) violation("$hold(posedge CLK, negedge A5_N, 0.435)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.435) violation("$hold(posedge CLK, negedge A5_N, 0.435)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.370, 0.445);
    (CLK => HB) = (0.335, 0.408);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.78, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.76, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.76, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.78, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.61, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.60, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.60, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.61, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 0.745, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.596, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 0.596, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 0.745, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 0.585, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.501, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 0.501, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 0.585, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 0.535, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.441, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 0.441, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 0.535, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 0.485, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.396, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 0.396, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 0.485, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 0.425, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.336, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 0.336, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 0.425, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, posedge A1, 1.78)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, posedge A1, 1.78)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, negedge A1, 1.76)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, negedge A1, 1.76)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A1_N, 1.76)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.76) violation("$hold(posedge CLK, posedge A1_N, 1.76)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, negedge A1_N, 1.78)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.78) violation("$hold(posedge CLK, negedge A1_N, 1.78)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A2, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, posedge A2, 1.61)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.60) violation("$hold(posedge CLK, negedge A2, 1.60)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.60) violation("$hold(posedge CLK, negedge A2, 1.60)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.60) violation("$hold(posedge CLK, posedge A2_N, 1.60)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.60) violation("$hold(posedge CLK, posedge A2_N, 1.60)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A2_N, 1.61)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.61) violation("$hold(posedge CLK, negedge A2_N, 1.61)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.745) violation("$hold(posedge CLK, posedge A3, 0.745)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.745) violation("$hold(posedge CLK, posedge A3, 0.745)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.596) violation("$hold(posedge CLK, negedge A3, 0.596)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.596) violation("$hold(posedge CLK, negedge A3, 0.596)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.596) violation("$hold(posedge CLK, posedge A3_N, 0.596)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.596) violation("$hold(posedge CLK, posedge A3_N, 0.596)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.745) violation("$hold(posedge CLK, negedge A3_N, 0.745)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.745) violation("$hold(posedge CLK, negedge A3_N, 0.745)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.585) violation("$hold(posedge CLK, posedge A4, 0.585)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.585) violation("$hold(posedge CLK, posedge A4, 0.585)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.501) violation("$hold(posedge CLK, negedge A4, 0.501)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.501) violation("$hold(posedge CLK, negedge A4, 0.501)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.501) violation("$hold(posedge CLK, posedge A4_N, 0.501)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.501) violation("$hold(posedge CLK, posedge A4_N, 0.501)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.585) violation("$hold(posedge CLK, negedge A4_N, 0.585)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.585) violation("$hold(posedge CLK, negedge A4_N, 0.585)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.535) violation("$hold(posedge CLK, posedge A5, 0.535)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.535) violation("$hold(posedge CLK, posedge A5, 0.535)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.441) violation("$hold(posedge CLK, negedge A5, 0.441)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.441) violation("$hold(posedge CLK, negedge A5, 0.441)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.441) violation("$hold(posedge CLK, posedge A5_N, 0.441)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.441) violation("$hold(posedge CLK, posedge A5_N, 0.441)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.535) violation("$hold(posedge CLK, negedge A5_N, 0.535)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.535) violation("$hold(posedge CLK, negedge A5_N, 0.535)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.485) violation("$hold(posedge CLK, posedge A6, 0.485)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.485) violation("$hold(posedge CLK, posedge A6, 0.485)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.396) violation("$hold(posedge CLK, negedge A6, 0.396)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.396) violation("$hold(posedge CLK, negedge A6, 0.396)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.396) violation("$hold(posedge CLK, posedge A6_N, 0.396)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.396) violation("$hold(posedge CLK, posedge A6_N, 0.396)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.485) violation("$hold(posedge CLK, negedge A6_N, 0.485)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.485) violation("$hold(posedge CLK, negedge A6_N, 0.485)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.425) violation("$hold(posedge CLK, posedge A7, 0.425)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.425) violation("$hold(posedge CLK, posedge A7, 0.425)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.336) violation("$hold(posedge CLK, negedge A7, 0.336)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.336) violation("$hold(posedge CLK, negedge A7, 0.336)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.336) violation("$hold(posedge CLK, posedge A7_N, 0.336)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.336) violation("$hold(posedge CLK, posedge A7_N, 0.336)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.425) violation("$hold(posedge CLK, negedge A7_N, 0.425)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.425) violation("$hold(posedge CLK, negedge A7_N, 0.425)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N, A5, A5_N, A6, A6_N, A7, A7_N, A8, A8_N, A9, A9_N} !== 1'bx && &{A1 ^ A1_N, A2 ^ A2_N, A3 ^ A3_N, A4 ^ A4_N, A5 ^ A5_N, A6 ^ A6_N, A7 ^ A7_N, A8 ^ A8_N, A9 ^ A9_N} === 1'b1) begin
      h_r = A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9;
      hb_r = ~(A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.420, 0.634);
    (CLK => HB) = (0.386, 0.586);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.77, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 1.74, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1_N, 1.74, notifier);
    $nochange(posedge CLK, posedge A1_N, 0, 0, notifier);
    $setup(negedge A1_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1_N, 1.77, notifier);
    $nochange(posedge CLK, negedge A1_N, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.46, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 1.41, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2_N, 1.41, notifier);
    $nochange(posedge CLK, posedge A2_N, 0, 0, notifier);
    $setup(negedge A2_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2_N, 1.46, notifier);
    $nochange(posedge CLK, negedge A2_N, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 0.831, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.706, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3_N, 0.706, notifier);
    $nochange(posedge CLK, posedge A3_N, 0, 0, notifier);
    $setup(negedge A3_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3_N, 0.831, notifier);
    $nochange(posedge CLK, negedge A3_N, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 0.746, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.646, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4_N, 0.646, notifier);
    $nochange(posedge CLK, posedge A4_N, 0, 0, notifier);
    $setup(negedge A4_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4_N, 0.746, notifier);
    $nochange(posedge CLK, negedge A4_N, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 0.711, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.591, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5_N, 0.591, notifier);
    $nochange(posedge CLK, posedge A5_N, 0, 0, notifier);
    $setup(negedge A5_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5_N, 0.711, notifier);
    $nochange(posedge CLK, negedge A5_N, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 0.666, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.551, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6_N, 0.551, notifier);
    $nochange(posedge CLK, posedge A6_N, 0, 0, notifier);
    $setup(negedge A6_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6_N, 0.666, notifier);
    $nochange(posedge CLK, negedge A6_N, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 0.631, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.506, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7_N, 0.506, notifier);
    $nochange(posedge CLK, posedge A7_N, 0, 0, notifier);
    $setup(negedge A7_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7_N, 0.631, notifier);
    $nochange(posedge CLK, negedge A7_N, 0, 0, notifier);
    $setup(posedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8, 0.576, notifier);
    $nochange(posedge CLK, posedge A8, 0, 0, notifier);
    $setup(negedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8, 0.446, notifier);
    $nochange(posedge CLK, negedge A8, 0, 0, notifier);
    $setup(posedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8_N, 0.446, notifier);
    $nochange(posedge CLK, posedge A8_N, 0, 0, notifier);
    $setup(negedge A8_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8_N, 0.576, notifier);
    $nochange(posedge CLK, negedge A8_N, 0, 0, notifier);
    $setup(posedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9, 0.496, notifier);
    $nochange(posedge CLK, posedge A9, 0, 0, notifier);
    $setup(negedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9, 0.366, notifier);
    $nochange(posedge CLK, negedge A9, 0, 0, notifier);
    $setup(posedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9_N, 0.366, notifier);
    $nochange(posedge CLK, posedge A9_N, 0, 0, notifier);
    $setup(negedge A9_N, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9_N, 0.496, notifier);
    $nochange(posedge CLK, negedge A9_N, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A1_N_r, t_A1_N_f;
  initial begin t_A1_N_r = -1.0e9; t_A1_N_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A2_N_r, t_A2_N_f;
  initial begin t_A2_N_r = -1.0e9; t_A2_N_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A3_N_r, t_A3_N_f;
  initial begin t_A3_N_r = -1.0e9; t_A3_N_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A4_N_r, t_A4_N_f;
  initial begin t_A4_N_r = -1.0e9; t_A4_N_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A5_N_r, t_A5_N_f;
  initial begin t_A5_N_r = -1.0e9; t_A5_N_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A6_N_r, t_A6_N_f;
  initial begin t_A6_N_r = -1.0e9; t_A6_N_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A7_N_r, t_A7_N_f;
  initial begin t_A7_N_r = -1.0e9; t_A7_N_f = -1.0e9; end
  real t_A8_r, t_A8_f;
  initial begin t_A8_r = -1.0e9; t_A8_f = -1.0e9; end
  real t_A8_N_r, t_A8_N_f;
  initial begin t_A8_N_r = -1.0e9; t_A8_N_f = -1.0e9; end
  real t_A9_r, t_A9_f;
  initial begin t_A9_r = -1.0e9; t_A9_f = -1.0e9; end
  real t_A9_N_r, t_A9_N_f;
  initial begin t_A9_N_r = -1.0e9; t_A9_N_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_r < 0.634) violation("$setup(posedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A1_N_f < 0.634) violation("$setup(negedge A1_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_r < 0.634) violation("$setup(posedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A2_N_f < 0.634) violation("$setup(negedge A2_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_r < 0.634) violation("$setup(posedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A3_N_f < 0.634) violation("$setup(negedge A3_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_r < 0.634) violation("$setup(posedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A4_N_f < 0.634) violation("$setup(negedge A4_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_r < 0.634) violation("$setup(posedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A5_N_f < 0.634) violation("$setup(negedge A5_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_r < 0.634) violation("$setup(posedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A6_N_f < 0.634) violation("$setup(negedge A6_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_r < 0.634) violation("$setup(posedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A7_N_f < 0.634) violation("$setup(negedge A7_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_r < 0.634) violation("$setup(posedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_f < 0.634) violation("$setup(negedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_r < 0.634) violation("$setup(posedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A8_N_f < 0.634) violation("$setup(negedge A8_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_r < 0.634) violation("$setup(posedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_f < 0.634) violation("$setup(negedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_r < 0.634) violation("$setup(posedge A9_N, posedge CLK, 0.634)");
    if ($realtime - t_A9_N_f < 0.634) violation("$setup(negedge A9_N, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A1, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, posedge A1, 1.77)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A1, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, negedge A1, 1.74)");
    end
  end
  always @(A1_N) begin
    if (A1_N !== 1'b0) begin
      t_A1_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A1_N, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A1_N, 1.74)");
    end
    if (A1_N !== 1'b1) begin
      t_A1_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A1_N, 1.77)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1_N, 0, 0): A1_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.77) violation("$hold(posedge CLK, negedge A1_N, 1.77)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.46) violation("$hold(posedge CLK, posedge A2, 1.46)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.46) violation("$hold(posedge CLK, posedge A2, 1.46)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, negedge A2, 1.41)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, negedge A2, 1.41)");
    end
  end
  always @(A2_N) begin
    if (A2_N !== 1'b0) begin
      t_A2_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, posedge A2_N, 1.41)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.41) violation("$hold(posedge CLK, posedge A2_N, 1.41)");
    end
    if (A2_N !== 1'b1) begin
      t_A2_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.46) violation("$hold(posedge CLK, negedge A2_N, 1.46)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2_N, 0, 0): A2_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.46) violation("$hold(posedge CLK, negedge A2_N, 1.46)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.831) violation("$hold(posedge CLK, posedge A3, 0.831)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.831) violation("$hold(posedge CLK, posedge A3, 0.831)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.706) violation("$hold(posedge CLK, negedge A3, 0.706)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.706) violation("$hold(posedge CLK, negedge A3, 0.706)");
    end
  end
  always @(A3_N) begin
    if (A3_N !== 1'b0) begin
      t_A3_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.706) violation("$hold(posedge CLK, posedge A3_N, 0.706)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.706) violation("$hold(posedge CLK, posedge A3_N, 0.706)");
    end
    if (A3_N !== 1'b1) begin
      t_A3_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.831) violation("$hold(posedge CLK, negedge A3_N, 0.831)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3_N, 0, 0): A3_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.831) violation("$hold(posedge CLK, negedge A3_N, 0.831)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.746) violation("$hold(posedge CLK, posedge A4, 0.746)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.746) violation("$hold(posedge CLK, posedge A4, 0.746)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.646) violation("$hold(posedge CLK, negedge A4, 0.646)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.646) violation("$hold(posedge CLK, negedge A4, 0.646)");
    end
  end
  always @(A4_N) begin
    if (A4_N !== 1'b0) begin
      t_A4_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.646) violation("$hold(posedge CLK, posedge A4_N, 0.646)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.646) violation("$hold(posedge CLK, posedge A4_N, 0.646)");
    end
    if (A4_N !== 1'b1) begin
      t_A4_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.746) violation("$hold(posedge CLK, negedge A4_N, 0.746)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4_N, 0, 0): A4_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.746) violation("$hold(posedge CLK, negedge A4_N, 0.746)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.711) violation("$hold(posedge CLK, posedge A5, 0.711)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.711) violation("$hold(posedge CLK, posedge A5, 0.711)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.591) violation("$hold(posedge CLK, negedge A5, 0.591)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.591) violation("$hold(posedge CLK, negedge A5, 0.591)");
    end
  end
  always @(A5_N) begin
    if (A5_N !== 1'b0) begin
      t_A5_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.591) violation("$hold(posedge CLK, posedge A5_N, 0.591)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.591) violation("$hold(posedge CLK, posedge A5_N, 0.591)");
    end
    if (A5_N !== 1'b1) begin
      t_A5_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.711) violation("$hold(posedge CLK, negedge A5_N, 0.711)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5_N, 0, 0): A5_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.711) violation("$hold(posedge CLK, negedge A5_N, 0.711)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.666) violation("$hold(posedge CLK, posedge A6, 0.666)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.666) violation("$hold(posedge CLK, posedge A6, 0.666)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.551) violation("$hold(posedge CLK, negedge A6, 0.551)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.551) violation("$hold(posedge CLK, negedge A6, 0.551)");
    end
  end
  always @(A6_N) begin
    if (A6_N !== 1'b0) begin
      t_A6_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.551) violation("$hold(posedge CLK, posedge A6_N, 0.551)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.551) violation("$hold(posedge CLK, posedge A6_N, 0.551)");
    end
    if (A6_N !== 1'b1) begin
      t_A6_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.666) violation("$hold(posedge CLK, negedge A6_N, 0.666)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6_N, 0, 0): A6_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.666) violation("$hold(posedge CLK, negedge A6_N, 0.666)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.631) violation("$hold(posedge CLK, posedge A7, 0.631)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.631) violation("$hold(posedge CLK, posedge A7, 0.631)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.506) violation("$hold(posedge CLK, negedge A7, 0.506)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.506) violation("$hold(posedge CLK, negedge A7, 0.506)");
    end
  end
  always @(A7_N) begin
    if (A7_N !== 1'b0) begin
      t_A7_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.506) violation("$hold(posedge CLK, posedge A7_N, 0.506)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.506) violation("$hold(posedge CLK, posedge A7_N, 0.506)");
    end
    if (A7_N !== 1'b1) begin
      t_A7_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.631) violation("$hold(posedge CLK, negedge A7_N, 0.631)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7_N, 0, 0): A7_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.631) violation("$hold(posedge CLK, negedge A7_N, 0.631)");
    end
  end
  always @(A8) begin
    if (A8 !== 1'b0) begin
      t_A8_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.576) violation("$hold(posedge CLK, posedge A8, 0.576)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.576) violation("$hold(posedge CLK, posedge A8, 0.576)");
    end
    if (A8 !== 1'b1) begin
      t_A8_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.446) violation("$hold(posedge CLK, negedge A8, 0.446)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.446) violation("$hold(posedge CLK, negedge A8, 0.446)");
    end
  end
  always @(A8_N) begin
    if (A8_N !== 1'b0) begin
      t_A8_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.446) violation("$hold(posedge CLK, posedge A8_N, 0.446)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.446) violation("$hold(posedge CLK, posedge A8_N, 0.446)");
    end
    if (A8_N !== 1'b1) begin
      t_A8_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.576) violation("$hold(posedge CLK, negedge A8_N, 0.576)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8_N, 0, 0): A8_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.576) violation("$hold(posedge CLK, negedge A8_N, 0.576)");
    end
  end
  always @(A9) begin
    if (A9 !== 1'b0) begin
      t_A9_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.496) violation("$hold(posedge CLK, posedge A9, 0.496)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.496) violation("$hold(posedge CLK, posedge A9, 0.496)");
    end
    if (A9 !== 1'b1) begin
      t_A9_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.366) violation("$hold(posedge CLK, negedge A9, 0.366)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.366) violation("$hold(posedge CLK, negedge A9, 0.366)");
    end
  end
  always @(A9_N) begin
    if (A9_N !== 1'b0) begin
      t_A9_N_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.366) violation("$hold(posedge CLK, posedge A9_N, 0.366)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.366) violation("$hold(posedge CLK, posedge A9_N, 0.366)");
    end
    if (A9_N !== 1'b1) begin
      t_A9_N_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.496) violation("$hold(posedge CLK, negedge A9_N, 0.496)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9_N, 0, 0): A9_N changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9_N, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.496) violation("$hold(posedge CLK, negedge A9_N, 0.496)");
    end
  end
`endif
endmodule

module NAND3_PHS1 (A1, A2, A3, CLK, H, HB);
  input A1;
  input A2;
  input A3;
  input CLK;
  output H;
  output HB;
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A2, A3} !== 1'bx) begin
      h_r = A1 & A2 & A3;
      hb_r = ~(A1 & A2 & A3);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.191, 0.256);
    (CLK => HB) = (0.206, 0.0995);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.75, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.0762, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.74, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.0712, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.73, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.0662, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0762) violation("$hold(posedge CLK, negedge A1, 0.0762)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0762) violation("$hold(posedge CLK, negedge A1, 0.0762)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A2, 1.74)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.74) violation("$hold(posedge CLK, posedge A2, 1.74)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0712) violation("$hold(posedge CLK, negedge A2, 0.0712)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0712) violation("$hold(posedge CLK, negedge A2, 0.0712)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A3, 1.73)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.73) violation("$hold(posedge CLK, posedge A3, 1.73)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0662) violation("$hold(posedge CLK, negedge A3, 0.0662)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0662) violation("$hold(posedge CLK, negedge A3, 0.0662)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A2, A3, A4, A5} !== 1'bx) begin
      h_r = A1 & A2 & A3 & A4 & A5;
      hb_r = ~(A1 & A2 & A3 & A4 & A5);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.208, 0.264);
    (CLK => HB) = (0.248, 0.133);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.75, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.0957, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.72, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.0957, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.71, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.0907, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.70, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.0807, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.69, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.0757, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0957) violation("$hold(posedge CLK, negedge A1, 0.0957)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0957) violation("$hold(posedge CLK, negedge A1, 0.0957)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A2, 1.72)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.72) violation("$hold(posedge CLK, posedge A2, 1.72)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0957) violation("$hold(posedge CLK, negedge A2, 0.0957)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0957) violation("$hold(posedge CLK, negedge A2, 0.0957)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A3, 1.71)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.71) violation("$hold(posedge CLK, posedge A3, 1.71)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0907) violation("$hold(posedge CLK, negedge A3, 0.0907)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0907) violation("$hold(posedge CLK, negedge A3, 0.0907)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A4, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A4, 1.70)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0807) violation("$hold(posedge CLK, negedge A4, 0.0807)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0807) violation("$hold(posedge CLK, negedge A4, 0.0807)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, posedge A5, 1.69)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.69) violation("$hold(posedge CLK, posedge A5, 1.69)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0757) violation("$hold(posedge CLK, negedge A5, 0.0757)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0757) violation("$hold(posedge CLK, negedge A5, 0.0757)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A2, A3, A4, A5, A6, A7} !== 1'bx) begin
      h_r = A1 & A2 & A3 & A4 & A5 & A6 & A7;
      hb_r = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.221, 0.288);
    (CLK => HB) = (0.302, 0.182);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.75, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.0273, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.70, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.137, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.68, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.127, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.66, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.117, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.64, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.107, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.63, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.0973, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.63, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.0873, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.75) violation("$hold(posedge CLK, posedge A1, 1.75)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0273) violation("$hold(posedge CLK, negedge A1, 0.0273)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0273) violation("$hold(posedge CLK, negedge A1, 0.0273)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2, 1.70)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.70) violation("$hold(posedge CLK, posedge A2, 1.70)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.137) violation("$hold(posedge CLK, negedge A2, 0.137)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.137) violation("$hold(posedge CLK, negedge A2, 0.137)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A3, 1.68)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.68) violation("$hold(posedge CLK, posedge A3, 1.68)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.127) violation("$hold(posedge CLK, negedge A3, 0.127)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.127) violation("$hold(posedge CLK, negedge A3, 0.127)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A4, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A4, 1.66)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.117) violation("$hold(posedge CLK, negedge A4, 0.117)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.117) violation("$hold(posedge CLK, negedge A4, 0.117)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.64) violation("$hold(posedge CLK, posedge A5, 1.64)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.64) violation("$hold(posedge CLK, posedge A5, 1.64)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.107) violation("$hold(posedge CLK, negedge A5, 0.107)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.107) violation("$hold(posedge CLK, negedge A5, 0.107)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A6, 1.63)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A6, 1.63)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0973) violation("$hold(posedge CLK, negedge A6, 0.0973)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0973) violation("$hold(posedge CLK, negedge A6, 0.0973)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A7, 1.63)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.63) violation("$hold(posedge CLK, posedge A7, 1.63)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.0873) violation("$hold(posedge CLK, negedge A7, 0.0873)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.0873) violation("$hold(posedge CLK, negedge A7, 0.0873)");
    end
  end
`endif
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
  reg h_r, hb_r, clk_q, notifier;
  initial clk_q = 1'b0;
  always @(CLK) begin
    if (CLK === 1'b0) begin
      h_r = 1'b1;
      hb_r = 1'b1;
    end else if (CLK === 1'b1 && clk_q === 1'b0 && ^{A1, A2, A3, A4, A5, A6, A7, A8, A9} !== 1'bx) begin
      h_r = A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9;
      hb_r = ~(A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9);
    end else begin
      h_r = 1'bx;
      hb_r = 1'bx;
    end
    clk_q = CLK;
  end
  always @(notifier) begin h_r = 1'bx; hb_r = 1'bx; end
  buf (H, h_r);
  buf (HB, hb_r);
  specify
    (CLK => H) = (0.211, 0.253);
    (CLK => HB) = (0.344, 0.232);
`ifndef __ICARUS__
    $setup(posedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A1, 1.66, notifier);
    $nochange(posedge CLK, posedge A1, 0, 0, notifier);
    $setup(negedge A1, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A1, 0.223, notifier);
    $nochange(posedge CLK, negedge A1, 0, 0, notifier);
    $setup(posedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A2, 1.58, notifier);
    $nochange(posedge CLK, posedge A2, 0, 0, notifier);
    $setup(negedge A2, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A2, 0.203, notifier);
    $nochange(posedge CLK, negedge A2, 0, 0, notifier);
    $setup(posedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A3, 1.54, notifier);
    $nochange(posedge CLK, posedge A3, 0, 0, notifier);
    $setup(negedge A3, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A3, 0.193, notifier);
    $nochange(posedge CLK, negedge A3, 0, 0, notifier);
    $setup(posedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A4, 1.51, notifier);
    $nochange(posedge CLK, posedge A4, 0, 0, notifier);
    $setup(negedge A4, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A4, 0.183, notifier);
    $nochange(posedge CLK, negedge A4, 0, 0, notifier);
    $setup(posedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A5, 1.49, notifier);
    $nochange(posedge CLK, posedge A5, 0, 0, notifier);
    $setup(negedge A5, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A5, 0.163, notifier);
    $nochange(posedge CLK, negedge A5, 0, 0, notifier);
    $setup(posedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A6, 1.47, notifier);
    $nochange(posedge CLK, posedge A6, 0, 0, notifier);
    $setup(negedge A6, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A6, 0.153, notifier);
    $nochange(posedge CLK, negedge A6, 0, 0, notifier);
    $setup(posedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A7, 1.45, notifier);
    $nochange(posedge CLK, posedge A7, 0, 0, notifier);
    $setup(negedge A7, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A7, 0.143, notifier);
    $nochange(posedge CLK, negedge A7, 0, 0, notifier);
    $setup(posedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A8, 1.44, notifier);
    $nochange(posedge CLK, posedge A8, 0, 0, notifier);
    $setup(negedge A8, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A8, 0.133, notifier);
    $nochange(posedge CLK, negedge A8, 0, 0, notifier);
    $setup(posedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, posedge A9, 1.44, notifier);
    $nochange(posedge CLK, posedge A9, 0, 0, notifier);
    $setup(negedge A9, posedge CLK, 0.634, notifier);
    $hold(posedge CLK, negedge A9, 0.128, notifier);
    $nochange(posedge CLK, negedge A9, 0, 0, notifier);
`endif
  endspecify
`ifdef __ICARUS__
  // Icarus performs no specify timing checks: the same windows here.
  real t_rise, t_fall;
  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end
  task violation(input [8*128:1] what);
    begin
      $display("TIMING VIOLATION %m at %0.3f ns: %0s", $realtime, what);
      notifier = (notifier === 1'b0);
    end
  endtask
  real t_A1_r, t_A1_f;
  initial begin t_A1_r = -1.0e9; t_A1_f = -1.0e9; end
  real t_A2_r, t_A2_f;
  initial begin t_A2_r = -1.0e9; t_A2_f = -1.0e9; end
  real t_A3_r, t_A3_f;
  initial begin t_A3_r = -1.0e9; t_A3_f = -1.0e9; end
  real t_A4_r, t_A4_f;
  initial begin t_A4_r = -1.0e9; t_A4_f = -1.0e9; end
  real t_A5_r, t_A5_f;
  initial begin t_A5_r = -1.0e9; t_A5_f = -1.0e9; end
  real t_A6_r, t_A6_f;
  initial begin t_A6_r = -1.0e9; t_A6_f = -1.0e9; end
  real t_A7_r, t_A7_f;
  initial begin t_A7_r = -1.0e9; t_A7_f = -1.0e9; end
  real t_A8_r, t_A8_f;
  initial begin t_A8_r = -1.0e9; t_A8_f = -1.0e9; end
  real t_A9_r, t_A9_f;
  initial begin t_A9_r = -1.0e9; t_A9_f = -1.0e9; end
  always @(posedge CLK) if (CLK === 1'b1) begin
    t_rise = $realtime;
    if ($realtime - t_A1_r < 0.634) violation("$setup(posedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A1_f < 0.634) violation("$setup(negedge A1, posedge CLK, 0.634)");
    if ($realtime - t_A2_r < 0.634) violation("$setup(posedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A2_f < 0.634) violation("$setup(negedge A2, posedge CLK, 0.634)");
    if ($realtime - t_A3_r < 0.634) violation("$setup(posedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A3_f < 0.634) violation("$setup(negedge A3, posedge CLK, 0.634)");
    if ($realtime - t_A4_r < 0.634) violation("$setup(posedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A4_f < 0.634) violation("$setup(negedge A4, posedge CLK, 0.634)");
    if ($realtime - t_A5_r < 0.634) violation("$setup(posedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A5_f < 0.634) violation("$setup(negedge A5, posedge CLK, 0.634)");
    if ($realtime - t_A6_r < 0.634) violation("$setup(posedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A6_f < 0.634) violation("$setup(negedge A6, posedge CLK, 0.634)");
    if ($realtime - t_A7_r < 0.634) violation("$setup(posedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A7_f < 0.634) violation("$setup(negedge A7, posedge CLK, 0.634)");
    if ($realtime - t_A8_r < 0.634) violation("$setup(posedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A8_f < 0.634) violation("$setup(negedge A8, posedge CLK, 0.634)");
    if ($realtime - t_A9_r < 0.634) violation("$setup(posedge A9, posedge CLK, 0.634)");
    if ($realtime - t_A9_f < 0.634) violation("$setup(negedge A9, posedge CLK, 0.634)");
  end
  always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;
  always @(A1) begin
    if (A1 !== 1'b0) begin
      t_A1_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A1, 1.66)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.66) violation("$hold(posedge CLK, posedge A1, 1.66)");
    end
    if (A1 !== 1'b1) begin
      t_A1_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.223) violation("$hold(posedge CLK, negedge A1, 0.223)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A1, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.223) violation("$hold(posedge CLK, negedge A1, 0.223)");
    end
  end
  always @(A2) begin
    if (A2 !== 1'b0) begin
      t_A2_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, posedge A2, 1.58)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.58) violation("$hold(posedge CLK, posedge A2, 1.58)");
    end
    if (A2 !== 1'b1) begin
      t_A2_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.203) violation("$hold(posedge CLK, negedge A2, 0.203)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A2, 0, 0): A2 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A2, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.203) violation("$hold(posedge CLK, negedge A2, 0.203)");
    end
  end
  always @(A3) begin
    if (A3 !== 1'b0) begin
      t_A3_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, posedge A3, 1.54)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.54) violation("$hold(posedge CLK, posedge A3, 1.54)");
    end
    if (A3 !== 1'b1) begin
      t_A3_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.193) violation("$hold(posedge CLK, negedge A3, 0.193)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A3, 0, 0): A3 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A3, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.193) violation("$hold(posedge CLK, negedge A3, 0.193)");
    end
  end
  always @(A4) begin
    if (A4 !== 1'b0) begin
      t_A4_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, posedge A4, 1.51)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.51) violation("$hold(posedge CLK, posedge A4, 1.51)");
    end
    if (A4 !== 1'b1) begin
      t_A4_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.183) violation("$hold(posedge CLK, negedge A4, 0.183)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A4, 0, 0): A4 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A4, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.183) violation("$hold(posedge CLK, negedge A4, 0.183)");
    end
  end
  always @(A5) begin
    if (A5 !== 1'b0) begin
      t_A5_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.49) violation("$hold(posedge CLK, posedge A5, 1.49)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.49) violation("$hold(posedge CLK, posedge A5, 1.49)");
    end
    if (A5 !== 1'b1) begin
      t_A5_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.163) violation("$hold(posedge CLK, negedge A5, 0.163)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A5, 0, 0): A5 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A5, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.163) violation("$hold(posedge CLK, negedge A5, 0.163)");
    end
  end
  always @(A6) begin
    if (A6 !== 1'b0) begin
      t_A6_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.47) violation("$hold(posedge CLK, posedge A6, 1.47)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.47) violation("$hold(posedge CLK, posedge A6, 1.47)");
    end
    if (A6 !== 1'b1) begin
      t_A6_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.153) violation("$hold(posedge CLK, negedge A6, 0.153)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A6, 0, 0): A6 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A6, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.153) violation("$hold(posedge CLK, negedge A6, 0.153)");
    end
  end
  always @(A7) begin
    if (A7 !== 1'b0) begin
      t_A7_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, posedge A7, 1.45)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.45) violation("$hold(posedge CLK, posedge A7, 1.45)");
    end
    if (A7 !== 1'b1) begin
      t_A7_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.143) violation("$hold(posedge CLK, negedge A7, 0.143)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A7, 0, 0): A7 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A7, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.143) violation("$hold(posedge CLK, negedge A7, 0.143)");
    end
  end
  always @(A8) begin
    if (A8 !== 1'b0) begin
      t_A8_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.44) violation("$hold(posedge CLK, posedge A8, 1.44)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.44) violation("$hold(posedge CLK, posedge A8, 1.44)");
    end
    if (A8 !== 1'b1) begin
      t_A8_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.133) violation("$hold(posedge CLK, negedge A8, 0.133)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A8, 0, 0): A8 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A8, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.133) violation("$hold(posedge CLK, negedge A8, 0.133)");
    end
  end
  always @(A9) begin
    if (A9 !== 1'b0) begin
      t_A9_r = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 1.44) violation("$hold(posedge CLK, posedge A9, 1.44)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, posedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, posedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 1.44) violation("$hold(posedge CLK, posedge A9, 1.44)");
    end
    if (A9 !== 1'b1) begin
      t_A9_f = $realtime;
      if (CLK === 1'b1 && $realtime - t_rise < 0.128) violation("$hold(posedge CLK, negedge A9, 0.128)");
      else if (CLK === 1'b1) violation("$nochange(posedge CLK, negedge A9, 0, 0): A9 changed while CLK is high");
      else if (CLK === 1'b0 && $realtime - t_fall < 0) violation("$nochange(posedge CLK, negedge A9, 0, 0)");
      else if (CLK === 1'b0 && $realtime - t_rise < 0.128) violation("$hold(posedge CLK, negedge A9, 0.128)");
    end
  end
`endif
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
    (A => Y) = (0.0504, 0.0478);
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
    (A => Y) = (0.0402, 0.0390);
  endspecify
endmodule

module INV_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0358, 0.0349);
  endspecify
endmodule

module INV_8 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0330, 0.0324);
  endspecify
endmodule

module BUF_1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.0886, 0.0943);
  endspecify
endmodule

module BUF_2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.102, 0.112);
  endspecify
endmodule

module BUF_4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.103, 0.116);
  endspecify
endmodule

module BUF_8 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.101, 0.113);
  endspecify
endmodule

module CLKBUF (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.108, 0.113);
  endspecify
endmodule

module SDL_N (H, HB, Q, QB);
  input H;
  input HB;
  output Q;
  output QB;
  reg q_r, qb_r;
  always @(HB or H) begin : nand_pair
    reg a, b, done;
    integer i;
    done = 1'b0;
    for (i = 0; i < 4; i = i + 1) if (!done) begin
      a = ~(HB & qb_r);
      b = ~(H & q_r);
      if (a === q_r && b === qb_r) done = 1'b1;
      q_r = a;
      qb_r = b;
    end
    if (!done) begin q_r = 1'bx; qb_r = 1'bx; end
  end
  buf (Q, q_r);
  buf (QB, qb_r);
  specify
    (HB => Q) = 0.0826;
    (HB => QB) = 0.177;
    (H => Q) = 0.177;
    (H => QB) = 0.0826;
  endspecify
endmodule

module SDL_P (L, LB, Q, QB);
  input L;
  input LB;
  output Q;
  output QB;
  reg q_r, qb_r;
  always @(L or LB) begin : nor_pair
    reg a, b, done;
    integer i;
    done = 1'b0;
    for (i = 0; i < 4; i = i + 1) if (!done) begin
      a = ~(LB | qb_r);
      b = ~(L | q_r);
      if (a === q_r && b === qb_r) done = 1'b1;
      q_r = a;
      qb_r = b;
    end
    if (!done) begin q_r = 1'bx; qb_r = 1'bx; end
  end
  buf (Q, q_r);
  buf (QB, qb_r);
  specify
    (L => Q) = 0.200;
    (L => QB) = 0.0628;
    (LB => Q) = 0.0636;
    (LB => QB) = 0.199;
  endspecify
endmodule
