`timescale 1ns / 1ps

module rodivo_tspc_div23_4 (CLK, MC, Q, QN, QD, QDN, CKO);
  input CLK;
  input MC;
  output Q;
  output QN;
  output QD;
  output QDN;
  output CKO;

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
  assign CKO = ~qd;

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load, checks at 0.07 ns clock and data slew
  specify
    (posedge CLK => (Q : MC)) = (0.151, 0.164);
    (posedge CLK => (QN : MC)) = (0.128, 0.120);
    (posedge CLK => (QD : MC)) = (0.251, 0.207);
    (posedge CLK => (QDN : MC)) = (0.157, 0.205);
    (posedge CLK => (CKO : MC)) = (0.156, 0.155);
    $setuphold(posedge CLK, posedge MC, -0.003, 0.013);
    $setuphold(posedge CLK, negedge MC, 0.092, -0.081);
    $width(posedge CLK, 0.123);
    $width(negedge CLK, 0.123);
  endspecify
endmodule
