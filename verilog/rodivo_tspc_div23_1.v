`timescale 1ns / 1ps

module rodivo_tspc_div23_1 (CLK, MC, Q, QN, QD, QDN);
  input CLK;
  input MC;
  output Q;
  output QN;
  output QD;
  output QDN;

  // power-up state 0, as the start nets of the sign-off configuration give it
  reg q = 1'b0;
  reg qd = 1'b0;

  // divide by 3 while MC is high: (Q, QD) runs 10, 01, 00
  always @(posedge CLK) begin
    q <= ~(q | (MC & qd));
    qd <= q;
  end

  assign Q = q;
  assign QN = ~q;
  assign QD = qd;
  assign QDN = ~qd;
endmodule
