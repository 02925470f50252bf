// XOR9, static reference function for the kit composition report
// (flows/report/kit.py synthesizes it onto sg13g2_stdcell). XOR: y = a1 ^ ... ^ a9
module XOR9(input a1, a2, a3, a4, a5, a6, a7, a8, a9, output y);
  assign y = a1 ^ a2 ^ a3 ^ a4 ^ a5 ^ a6 ^ a7 ^ a8 ^ a9;
endmodule
