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
  output        t_lob, // TIELO -> buffer
  // clocked section (pclk low: precharge; rising edge: evaluate)
  input         pclk,
  input  [47:0] pa,    // each gate its own slice: NAND3..9_PHS1 pa[23:0], NAND3..9_DOM pa[47:24]
  output [3:0]  pq,    // SDL_N Q after NAND3..9_PHS1 (AND)
  output [3:0]  pqb,   // their QB
  output [3:0]  py,    // NAND3..9_DOM domino outputs (AND, low in precharge)
  output        pp,    // SDL_P Q on the inverted NAND9_PHS1 outputs
  output        ppb,
  output [3:0]  ph,    // the PHS1 gates' H and HB: high in precharge, AND / NAND from the rising edge
  output [3:0]  phb,
  // dual-rail gates (the complement rails made inside):
  // XOR3..9_PHD1 xa[23:0], XOR3..9_DCVS xa[47:24], NAND3..9_DCVS xa[71:48]
  input  [71:0] xa,
  output [11:0] xh,    // H: high in precharge, XOR / AND from the rising edge
  output [11:0] xhb,   // HB: high in precharge, XNOR / NAND
  output [11:0] xq,    // their SDL_N latches
  output [11:0] xqb
);
  // The latches take the gate's value at the rising edge of pclk and hold
  // it through precharge; the domino outputs are low while pclk is low.
  // Slice of the gate with 2j+3 inputs in a family's 24 bits: [j*j+2j .. +2j+2].
  reg [3:0] lq;
  reg [3:0] dom;
  genvar j;
  generate
    for (j = 0; j < 4; j = j + 1) begin : p
      localparam integer LO = j * j + 2 * j, HI = LO + 2 * j + 2;
      always @(posedge pclk) lq[j] <= &pa[HI:LO];
      always @(pclk) dom[j] <= pclk ? &pa[24 + HI:24 + LO] : 1'b0;
    end
  endgenerate
  reg [11:0] xl;
  generate
    for (j = 0; j < 4; j = j + 1) begin : x
      localparam integer LO = j * j + 2 * j, HI = LO + 2 * j + 2;
      always @(posedge pclk) begin
        xl[j]     <= ^xa[HI:LO];
        xl[4 + j] <= ^xa[24 + HI:24 + LO];
        xl[8 + j] <= &xa[48 + HI:48 + LO];
      end
    end
  endgenerate
  assign ph = pclk ? lq : 4'hf;
  assign phb = pclk ? ~lq : 4'hf;
  assign pq = lq;
  assign pqb = ~lq;
  assign py = dom;
  assign pp = lq[3];
  assign ppb = ~lq[3];
  assign xh = pclk ? xl : 12'hfff;
  assign xhb = pclk ? ~xl : 12'hfff;
  assign xq = xl;
  assign xqb = ~xl;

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
