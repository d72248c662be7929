// Region weights from the four level detectors on VPD
`include "disciplines.vams"

module region_select(vpd, w1, w2, w3, w4, vss);
  input vpd;
  output w1, w2, w3, w4;
  inout vss;
  electrical vpd, w1, w2, w3, w4, vss;

  parameter real trigger1 = 0.25;
  parameter real trigger2 = 0.31;
  parameter real trigger3 = 0.37;
  parameter real trigger4 = 0.42;
  parameter real width = 3e-3 from (0:inf);

  // each output is the share of time its detector is high, 0 to 1 V
  analog begin
    V(w1, vss) <+ 0.5 * (1 + tanh((V(vpd, vss) - trigger1) / width));
    V(w2, vss) <+ 0.5 * (1 + tanh((V(vpd, vss) - trigger2) / width));
    V(w3, vss) <+ 0.5 * (1 + tanh((V(vpd, vss) - trigger3) / width));
    V(w4, vss) <+ 0.5 * (1 + tanh((V(vpd, vss) - trigger4) / width));
  end
endmodule
