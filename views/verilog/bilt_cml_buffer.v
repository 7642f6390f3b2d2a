module bilt_cml_buffer (IN_P, IN_N, LINE_P, LINE_N, LINE, VBIAS, VDD, VSS, VCC);
  input IN_P, IN_N;
  output LINE_P, LINE_N;
  inout LINE, VBIAS, VDD, VSS, VCC;
  assign LINE_P = IN_P;
  assign LINE_N = IN_N;
endmodule
