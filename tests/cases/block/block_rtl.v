// branchsense P&R test block, behavioural reference.
// The structural netlist (flows/pnr/gen_block.py -> build/pnr/block.v) must
// implement exactly this function with branchsense cells only.
`timescale 1ns / 1ps
module block_rtl (
  input         clk,
  input  [7:0]  d,
  input  [7:0]  e,
  output [15:0] ck,    // clock fan-out tree leaves
  output [23:0] q,     // buffer trees + inverter chains from d
  output [7:0]  r,     // inverter chains from e
  output        t_hi,  // TIEHI straight to a pin
  output        t_lo,  // TIELO straight to a pin
  output        t_hin, // TIEHI -> inverters (odd count)
  output        t_lob  // TIELO -> buffer
);
  assign ck = {16{clk}};
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : g
      assign q[3*i+0] = d[i];
      assign q[3*i+1] = ~d[i];
      assign q[3*i+2] = (i % 2 == 0) ? d[i] : ~d[i];
      assign r[i]     = ~e[i];
    end
  endgenerate
  assign t_hi  = 1'b1;
  assign t_lo  = 1'b0;
  assign t_hin = 1'b0;
  assign t_lob = 1'b0;
endmodule
