// Standby draw of the always-on blocks on VAUX and VPD
`include "disciplines.vams"

module vaux_load(vpd, vaux, vss);
  inout vpd, vaux, vss;
  electrical vpd, vaux, vss;

  parameter real i_aux = 10e-9 from [0:inf);
  parameter real i_pd = 5e-9 from [0:inf);

  // currents fade out under 0.1 V so that 0 V is a solution
  analog begin
    I(vaux, vss) <+ i_aux * tanh(V(vaux, vss) / 0.1);
    I(vpd, vss) <+ i_pd * tanh(V(vpd, vss) / 0.1);
  end
endmodule
