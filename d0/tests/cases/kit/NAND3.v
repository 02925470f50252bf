// NAND3, static reference function for the kit composition report
// (flows/report/kit.py synthesizes it onto sg13g2_stdcell). NAND: y = !(a1 & ... & a3)
module NAND3(input a1, a2, a3, output y);
  assign y = ~(a1 & a2 & a3);
endmodule
