// XOR5, static reference function for the kit composition report
// (flows/report/kit.py synthesizes it onto sg13g2_stdcell). XOR: y = a1 ^ ... ^ a5
module XOR5(input a1, a2, a3, a4, a5, output y);
  assign y = a1 ^ a2 ^ a3 ^ a4 ^ a5;
endmodule
