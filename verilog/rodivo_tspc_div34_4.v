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

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load, checks at 0.07 ns clock and data slew
  specify
    (posedge CLK => (Q : MC)) = (0.155, 0.153);
    (posedge CLK => (QN : MC)) = (0.118, 0.123);
    (posedge CLK => (QD : MC)) = (0.195, 0.204);
    (posedge CLK => (CKO : MC)) = (0.167, 0.153);
    $setuphold(posedge CLK, posedge MC, 0.005, 0.004);
    $setuphold(posedge CLK, negedge MC, 0.105, -0.098);
    $width(posedge CLK, 0.123);
    $width(negedge CLK, 0.123);
  endspecify
endmodule
