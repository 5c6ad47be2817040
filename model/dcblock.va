// DC block at an RF port: the port's track, one cap_cmim, the island feed and its track.
`include "disciplines.vams"
`include "constants.vams"
`include "elements.vams"

module dcblock(o, p, n, n_o, vss);
  inout o, p, n, n_o, vss;
  electrical o, p, n, n_o, vss;

  `PASSIVE_PARAMETERS

  parameter real side = 36.5 from (0:inf);
  parameter real island_squares = 10 from (0:inf);
  parameter real r_o = 0.1, l_o = 1e-12;
  parameter real r_n = 0.3, l_n = 3e-12;

  analog begin
    `TRACK(o, p, r_o, l_o)
    `CMIM(p, n, side, side, 1)
    `TRACK(n, n_o, r_n, l_n)
    `SHUNT(n, 0, `FEED(island_squares))
  end
endmodule
