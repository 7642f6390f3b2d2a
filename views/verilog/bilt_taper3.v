module bilt_taper3 (IN, LINE, LINE_P, LINE_N, VDD, VSS, VCC, VBIAS);
  input IN;
  output LINE;
  inout LINE_P, LINE_N, VDD, VSS, VCC, VBIAS;
  assign LINE = ~IN;
endmodule
