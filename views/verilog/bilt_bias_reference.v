module bilt_bias_reference (VBIAS, LINE, LINE_P, LINE_N, VDD, VSS, VCC);
  output VBIAS;
  inout LINE, LINE_P, LINE_N, VDD, VSS, VCC;
  assign VBIAS = 1'bz;
endmodule
