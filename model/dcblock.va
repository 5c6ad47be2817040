// DC block at an RF port: the port's track and one cap_cmim.
`include "disciplines.vams"
`include "constants.vams"
`include "elements.vams"

module dcblock(o, p, n, vss);
  inout o, p, n, vss;
  electrical o, p, n, vss;

  `PASSIVE_PARAMETERS

  parameter real side = 36.5 from (0:inf);
  parameter real r_o = 0.1, l_o = 1e-12;

  analog begin
    `TRACK(o, p, r_o, l_o)
    `CMIM(p, n, side, side, 1)
  end
endmodule
