module bilt_cml_under_taper4 (LINE_P, LINE_N, LINE, VBIAS, VDD, VSS, VCC, IN_P_0, IN_N_0, IN_1);
  input IN_P_0, IN_N_0, IN_1;
  output LINE_P, LINE_N;
  inout LINE, VBIAS, VDD, VSS, VCC;
  assign LINE_P = IN_P_0;
  assign LINE_N = IN_N_0;
endmodule
