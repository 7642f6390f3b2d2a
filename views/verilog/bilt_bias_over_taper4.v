module bilt_bias_over_taper4 (LINE, LINE_P, LINE_N, VDD, VSS, VCC, VBIAS, IN_0);
  input IN_0;
  output LINE, VBIAS;
  inout LINE_P, LINE_N, VDD, VSS, VCC;
  assign LINE = IN_0;
  assign VBIAS = 1'bz;
endmodule
