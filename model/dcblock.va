// DC block at an RF port: the port inductor, the port's track and one cap_cmim.
`include "disciplines.vams"
`include "constants.vams"
`include "elements.vams"

module dcblock(o, p, n, vss);
  inout o, p, n, vss;
  electrical o, p, n, vss;
  electrical o_p;

  `PASSIVE_PARAMETERS

  parameter real side = 36.5 from (0:inf);
  parameter real r_o = 0.1, l_o = 1e-12;
  parameter real l_port = 300e-12 from (0:inf);

  analog begin
    `COIL(o, o_p, l_port)
    `TRACK(o_p, p, r_o, l_o)
    `SHUNT(o, c_lead, 0)
    `SHUNT(o_p, c_lead, 0)
    `CMIM(p, n, side, side, 1)
  end
endmodule
