// Flip-flop with asynchronous set and reset onto the kit's scan flip-flop, scan input held off
module \$_DFFSR_PNN_ (input C, input S, input R, input D, output Q);
  sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
    .CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .SET_B(S), .RESET_B(R), .Q(Q), .Q_N()
  );
endmodule
