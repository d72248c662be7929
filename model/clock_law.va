// Main clock against VPD: reference current over each region's timing capacitor
`include "disciplines.vams"

module clock_law(vpd, w1, w2, w3, w4, fclk, vss);
  input vpd, w1, w2, w3, w4;
  output fclk;
  inout vss;
  electrical vpd, w1, w2, w3, w4, fclk, vss;

  // reference: main branch current i_ref at v_ref, rising by e every v_slope
  parameter real i_ref = 1e-9 from (0:inf);
  parameter real v_ref = 0.35;
  parameter real v_slope = 0.05 from (0:inf);

  // timing capacitance and effective swing per region
  parameter real ct1 = 300e-15, ct2 = 10e-15, ct3 = 8e-15, ct4 = 6e-15, ct5 = 6e-15;
  parameter real swing1 = 1.0, swing2 = 1.0, swing3 = 1.0, swing4 = 1.0, swing5 = 1.0;

  real p1, p2, p3, p4, p5, current, charge;

  analog begin
    p1 = 1 - V(w1, vss);
    p2 = V(w1, vss) - V(w2, vss);
    p3 = V(w2, vss) - V(w3, vss);
    p4 = V(w3, vss) - V(w4, vss);
    p5 = V(w4, vss);

    current = i_ref * limexp((V(vpd, vss) - v_ref) / v_slope);
    charge = p1 * ct1 * swing1 + p2 * ct2 * swing2 + p3 * ct3 * swing3
           + p4 * ct4 * swing4 + p5 * ct5 * swing5;

    // frequency in kHz as a voltage
    V(fclk, vss) <+ 1e-3 * current / charge;
  end
endmodule
