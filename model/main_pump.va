// Main pump as a switched-capacitor converter, averaged over its clock
`include "disciplines.vams"

module main_pump(vpd, vout, vaux, w1, w2, w3, w4, fclk, vss);
  inout vpd, vout, vaux, vss;
  input w1, w2, w3, w4, fclk;
  electrical vpd, vout, vaux, w1, w2, w3, w4, fclk, vss;

  // gain and flying capacitance per stage from the region decode: stages 1 to 3 carry
  // c_low, c_mid or c_high, the later stages c_fixed
  parameter real gain1 = 7, gain2 = 6, gain3 = 5, gain4 = 4, gain5 = 4;
  parameter real cfly1 = 75e-12, cfly2 = 100e-12, cfly3 = 125e-12, cfly4 = 150e-12, cfly5 = 150e-12;
  parameter real c_fixed = 75e-12 from (0:inf);

  // fitted per region: output resistance over the ideal N/(C f), charge lost per cycle
  // per volt of VPD (bottom plates), charge per cycle from VAUX (gate drive and clock)
  parameter real kr1 = 1, kr2 = 1, kr3 = 1, kr4 = 1, kr5 = 1;
  parameter real cbp1 = 0, cbp2 = 0, cbp3 = 0, cbp4 = 0, cbp5 = 0;
  parameter real qdrv1 = 0, qdrv2 = 0, qdrv3 = 0, qdrv4 = 0, qdrv5 = 0;

  // main enable: on while VAUX stays over the brown-out level
  parameter real v_brownout = 0.94;
  parameter real width = 5e-3 from (0:inf);

  real p1, p2, p3, p4, p5, f, enable;
  real r1, r2, r3, r4, r5, i1, i2, i3, i4, i5;
  real iout, iin, idrive;

  analog function real resistance;
    input gain, cfly, c_fixed, kr, f;
    real gain, cfly, c_fixed, kr, f;
    real stages;
    begin
      stages = gain - 1;
      resistance = kr * (3 / cfly + (stages - 3) / c_fixed) / f;
    end
  endfunction

  analog begin
    p1 = 1 - V(w1, vss);
    p2 = V(w1, vss) - V(w2, vss);
    p3 = V(w2, vss) - V(w3, vss);
    p4 = V(w3, vss) - V(w4, vss);
    p5 = V(w4, vss);
    f = 1e3 * max(V(fclk, vss), 1e-6);
    enable = 0.5 * (1 + tanh((V(vaux, vss) - v_brownout) / width));

    // output current of each region's converter: open circuit at gain times VPD
    r1 = resistance(gain1, cfly1, c_fixed, kr1, f);
    r2 = resistance(gain2, cfly2, c_fixed, kr2, f);
    r3 = resistance(gain3, cfly3, c_fixed, kr3, f);
    r4 = resistance(gain4, cfly4, c_fixed, kr4, f);
    r5 = resistance(gain5, cfly5, c_fixed, kr5, f);
    i1 = (gain1 * V(vpd, vss) - V(vout, vss)) / r1;
    i2 = (gain2 * V(vpd, vss) - V(vout, vss)) / r2;
    i3 = (gain3 * V(vpd, vss) - V(vout, vss)) / r3;
    i4 = (gain4 * V(vpd, vss) - V(vout, vss)) / r4;
    i5 = (gain5 * V(vpd, vss) - V(vout, vss)) / r5;
    iout = enable * (p1 * i1 + p2 * i2 + p3 * i3 + p4 * i4 + p5 * i5);

    // input: gain times the output charge, plus the bottom plates
    iin = enable * (p1 * (gain1 * i1 + cbp1 * V(vpd, vss) * f)
                  + p2 * (gain2 * i2 + cbp2 * V(vpd, vss) * f)
                  + p3 * (gain3 * i3 + cbp3 * V(vpd, vss) * f)
                  + p4 * (gain4 * i4 + cbp4 * V(vpd, vss) * f)
                  + p5 * (gain5 * i5 + cbp5 * V(vpd, vss) * f));
    idrive = enable * f * (p1 * qdrv1 + p2 * qdrv2 + p3 * qdrv3 + p4 * qdrv4 + p5 * qdrv5);

    I(vss, vout) <+ iout;
    I(vpd, vss) <+ iin;
    I(vaux, vss) <+ idrive;
  end
endmodule
