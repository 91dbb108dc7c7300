module mux_path (A0, CLK, Q);
  input A0;
  input CLK;
  output Q;
  wire X;

  ul_tgmux2_1 mux (.A0(A0), .A1(1'b1), .S(1'b0), .X(X));
  ul_dfrsbq_1 flop (.CLK(CLK), .D(X), .RESET_B(1'b1), .SET_B(1'b1), .Q(Q));
endmodule
