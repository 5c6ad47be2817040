// 45 deg bit: tee of L1 with shunt C1, tank L2 in series with C1.
`include "disciplines.vams"
`include "constants.vams"
`include "elements.vams"

module bit45(a_o, a, b, b_o, c, t, g_bypass, g_tank, sel, vss);
  inout a_o, a, b, b_o, c, t, g_bypass, g_tank, vss;
  input sel;
  electrical a_o, a, b, b_o, c, t, g_bypass, g_tank, sel, vss;
  electrical c_o, t_o, a_p, b_p;

  `PASSIVE_PARAMETERS
  `SWITCH_PARAMETERS

  // SIZES
  parameter real w_bypass = 47.5 from (0:inf);
  parameter real w_tank = 52.5 from (0:inf);
  parameter real side_shunt = 7.1 from (0:inf);

  // INDUCTORS AND TRACKS
  parameter real l_series = 137e-12 from (0:inf);
  parameter real l_tank = 1231e-12 from (0:inf);
  parameter real l_port_a = 323e-12 from (0:inf); // between a_o and the tee
  parameter real l_port_b = 323e-12 from (0:inf); // between the tee and b_o
  parameter real r_a = 0.8, l_a = 3e-12, r_b = 0.9, l_b = 3e-12;
  parameter real r_c = 0.7, l_c = 4e-12, r_t = 0.8, l_t = 5e-12;

  real shifted, reference;

  analog begin
    shifted = `HIGH(sel);
    reference = 1 - shifted;

    // SWITCHES
    // M1 bypasses the tee when shifted, M2 shorts the tank in the reference state.
    `SWITCH(a, b, g_bypass, w_bypass, shifted)
    `SWITCH(c, t, g_tank, w_tank, reference)

    // TEE
    `COIL(a_o, a_p, l_port_a)
    `COIL(a_p, c_o, l_series)
    `COIL(c_o, b_p, l_series)
    `COIL(b_p, b_o, l_port_b)
    `COIL(c_o, t_o, l_tank)

    // TRACKS
    `TRACK(a_p, a, r_a, l_a)
    `TRACK(b, b_p, r_b, l_b)
    `TRACK(c, c_o, r_c, l_c)
    `TRACK(t, t_o, r_t, l_t)

    // SHUNTS TO VSS
    // The island is fed at n1, in bit180.
    `SHUNT(a, `JUNCTION(w_bypass, shifted), 0)
    `SHUNT(b, `JUNCTION(w_bypass, shifted), 0)
    `SHUNT(c, `JUNCTION(w_tank, reference), 0)
    `SHUNT(t, `JUNCTION(w_tank, reference) + `CMIM_C(side_shunt, side_shunt, 1, lpscale), 0)
    `SHUNT(a_o, c_lead, 0)
    `SHUNT(a_p, 2 * c_lead, 0)
    `SHUNT(b_p, 2 * c_lead, 0)
    `SHUNT(b_o, c_lead, 0)
    `SHUNT(c_o, 3 * c_lead, 0)
    `SHUNT(t_o, c_lead, 0)
  end
endmodule
