// Bench photodiode: photocurrent beside one junction
`include "disciplines.vams"
`include "constants.vams"

module photodiode(vpd, vss);
  inout vpd, vss;
  electrical vpd, vss;

  parameter real iph = 1e-6 from [0:inf);
  parameter real is = 1e-12 from (0:inf);
  parameter real n = 1.08 from (0:inf);
  parameter real eg = 1.17;
  parameter real xti = 1.0;
  parameter real tnom = 27.0;

  real vt, ratio, is_t;

  analog begin
    // saturation current and emission coefficient as fitted at tnom, SPICE temperature law
    vt = `P_K * $temperature / `P_Q;
    ratio = $temperature / (tnom + `P_CELSIUS0);
    is_t = is * exp((ratio - 1) * eg / (n * vt)) * pow(ratio, xti / n);

    I(vpd, vss) <+ -iph + is_t * (limexp(V(vpd, vss) / (n * vt)) - 1);
  end
endmodule
