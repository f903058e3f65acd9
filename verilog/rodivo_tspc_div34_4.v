`timescale 1ns / 1ps

module rodivo_tspc_div34_4 (CLK, MC, Q, QN, QD, CKO);
  input CLK;
  input MC;
  output Q;
  output QN;
  output QD;
  output CKO;

  // power-up state 0, as the start nets of the sign-off configuration give it
  reg q = 1'b0;
  reg qd = 1'b0;

  // divide by 4 while MC is high: (Q, QD) runs 00, 10, 11, 01
  always @(posedge CLK) begin
    q <= ~(qd & (q | MC));
    qd <= q;
  end

  assign Q = q;
  assign QN = ~q;
  assign QD = qd;
  assign CKO = ~qd;
endmodule
