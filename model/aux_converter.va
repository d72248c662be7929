// Aux converter averaged over its VL/VH cycle
`include "disciplines.vams"

module aux_converter(vpd, vaux, vss);
  inout vpd, vaux, vss;
  electrical vpd, vaux, vss;

  // running currents into VAUX and from VPD at four VPD points, rising v1 to v4; the law
  // between them is exponential, and beyond them follows the nearest segment
  parameter real v1 = 0.27, v2 = 0.33, v3 = 0.39, v4 = 0.45;
  parameter real iout1 = 30e-9 from (0:inf), iout2 = 150e-9 from (0:inf);
  parameter real iout3 = 700e-9 from (0:inf), iout4 = 2.5e-6 from (0:inf);
  parameter real iin1 = 250e-9 from (0:inf), iin2 = 1.3e-6 from (0:inf);
  parameter real iin3 = 5e-6 from (0:inf), iin4 = 20e-6 from (0:inf);

  // BRIGHT follows the VPD trigger v_bright; the clock halts below v_low
  parameter real v_bright = 0.37;
  parameter real v_low = 0.24;
  parameter real v_width = 3e-3 from (0:inf);

  // middle of the dim and bright VL/VH windows, and how sharply the duty follows VAUX
  parameter real vmid_dim = 1.2;
  parameter real vmid_bright = 1.5;
  parameter real width = 5e-3 from (0:inf);

  real vpd_v, bright, run, vmid, iout_run, iin_run, duty;

  // logarithm of the law: straight lines through the points' logarithms
  analog function real log_law;
    input v, v1, v2, v3, v4, i1, i2, i3, i4;
    real v, v1, v2, v3, v4, i1, i2, i3, i4;
    begin
      if (v < v2)
        log_law = ln(i1) + ln(i2 / i1) * (v - v1) / (v2 - v1);
      else if (v < v3)
        log_law = ln(i2) + ln(i3 / i2) * (v - v2) / (v3 - v2);
      else
        log_law = ln(i3) + ln(i4 / i3) * (v - v3) / (v4 - v3);
    end
  endfunction

  analog begin
    vpd_v = V(vpd, vss);
    bright = 0.5 * (1 + tanh((vpd_v - v_bright) / v_width));
    run = 0.5 * (1 + tanh((vpd_v - v_low) / v_width));

    iout_run = limexp(log_law(vpd_v, v1, v2, v3, v4, iout1, iout2, iout3, iout4));
    iin_run = limexp(log_law(vpd_v, v1, v2, v3, v4, iin1, iin2, iin3, iin4));

    // the converter runs the share of time that carries the load on VAUX
    vmid = vmid_dim + bright * (vmid_bright - vmid_dim);
    duty = run * 0.5 * (1 + tanh((vmid - V(vaux, vss)) / width));

    I(vss, vaux) <+ duty * iout_run;
    I(vpd, vss) <+ duty * iin_run;
  end
endmodule
