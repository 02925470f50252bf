// Icarus testbench for one TADL gate + SDL_N latch (flows/tadl/vectors.py).
// Parameterized by width: compile with
//   iverilog -g2012 -DN=<inputs> -I <dir holding tadl_dut.vh> tb_tadl.v <models.v>
// tadl_dut.vh is written by vectors.py and instantiates the cell by name:
//   <CELL> dut (.A1(a[1]), ..., .AN(a[N]), .CLK(clk), .H(h), .HB(hb));
// (named ports, so a model with another port order drops in)
// Run with +vec=<file> +nv=<cycles> [+period=<ps>] [+duty=<percent high>].
// The vector file holds one N-bit binary word per cycle, first character = A1
// (// comments allowed).  Timing mirrors the spice deck: cycle k precharges
// (CLK low) from k*T, its inputs change 25 % into the low phase, CLK rises at
// k*T + (1-duty)*T.  Printed per cycle: "CYC k H HB Q QB" with H/HB sampled
// just before the next falling CLK edge and Q/QB at the end of the following
// precharge phase.
`timescale 1ps/1ps
module tb_tadl;
  reg [1:`N] a;
  reg clk;
  wire h, hb, q, qb;
  reg [1:`N] vec [0:65535];
  reg [1023:0] fname;
  integer k, nv, period, duty, tlow, tin;
  reg sh [0:65535];
  reg shb [0:65535];

  `include "tadl_dut.vh"
  SDL_N latch (.H(h), .HB(hb), .Q(q), .QB(qb));

  initial begin
    if (!$value$plusargs("nv=%d", nv)) begin $display("ERROR no +nv"); $finish; end
    if (!$value$plusargs("vec=%s", fname)) begin $display("ERROR no +vec"); $finish; end
    if (!$value$plusargs("period=%d", period)) period = 4000;
    if (!$value$plusargs("duty=%d", duty)) duty = 50;
    $readmemb(fname, vec);
    tlow = period * (100 - duty) / 100;
    tin = tlow / 4;
    clk = 1'b0;
    a = vec[0];
    fork
      // clock: low for tlow, then high, one period per cycle, plus a final precharge
      begin
        for (k = 0; k < nv; k = k + 1) begin
          #(tlow) clk = 1'b1;
          #(period - tlow) clk = 1'b0;
        end
      end
      // inputs change 25 % into each low phase
      begin : drive
        integer i;
        for (i = 0; i < nv; i = i + 1) begin
          #(tin) a = vec[i];
          #(period - tin);
        end
      end
      // samplers
      begin : samp
        integer j;
        #(period - 1);
        for (j = 0; j < nv; j = j + 1) begin
          sh[j] = h; shb[j] = hb;             // 1 ps before the falling edge
          #(tlow);                            // 1 ps before the next rise
          $display("CYC %0d %b %b %b %b", j, sh[j], shb[j], q, qb);
          #(period - tlow);
        end
      end
    join
    $finish;
  end
endmodule
