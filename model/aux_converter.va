// Aux converter averaged over its VL/VH cycle
`include "disciplines.vams"

module aux_converter(vpd, vaux, vss);
  inout vpd, vaux, vss;
  electrical vpd, vaux, vss;

  // running currents at v_ref, rising by e every v_slope
  parameter real iout_ref = 50e-9 from (0:inf);
  parameter real iin_ref = 150e-9 from (0:inf);
  parameter real v_ref = 0.35;
  parameter real out_slope = 0.05 from (0:inf);
  parameter real in_slope = 0.05 from (0:inf);

  // middle of the VL/VH window, and how sharply the duty cycle follows VAUX
  parameter real vmid = 1.2;
  parameter real width = 5e-3 from (0:inf);

  real iout_run, iin_run, duty;

  analog begin
    iout_run = iout_ref * limexp((V(vpd, vss) - v_ref) / out_slope);
    iin_run = iin_ref * limexp((V(vpd, vss) - v_ref) / in_slope);

    // the converter runs the share of time that carries the load on VAUX
    duty = 0.5 * (1 + tanh((vmid - V(vaux, vss)) / width));

    I(vss, vaux) <+ duty * iout_run;
    I(vpd, vss) <+ duty * iin_run;
  end
endmodule
