// 180 deg bit: high-pass tee against low-pass double pi, an SPDT at each end.
`include "disciplines.vams"
`include "constants.vams"
`include "elements.vams"

module bit180(a, b, ca, cb, hpa, hpb, hpm, lpa, lpm, lpb, t0, t1, t2,
    g_hpa, g_hpb, g_lpa, g_lpb, g_t0, g_t1, g_t2, sel, trim2, trim1, trim0, vss);
  inout a, b, ca, cb, hpa, hpb, hpm, lpa, lpm, lpb, t0, t1, t2, g_hpa, g_hpb, g_lpa, g_lpb, g_t0, g_t1, g_t2, vss;
  input sel, trim2, trim1, trim0;
  electrical a, b, ca, cb, hpa, hpb, hpm, lpa, lpm, lpb, t0, t1, t2, sel, trim2, trim1, trim0, vss;
  electrical g_hpa, g_hpb, g_lpa, g_lpb, g_t0, g_t1, g_t2; // switch gates
  electrical ca_o, cb_o, hpm_o, lpa_o, lpm_o, lpb_o; // inductor side of each track

  `PASSIVE_PARAMETERS
  `SWITCH_PARAMETERS

  // SIZES
  parameter real w_hp = 110 from (0:inf);
  parameter real w_lp = 145 from (0:inf);
  parameter real side_hp = 12.72 from (0:inf);
  parameter real side_lpa = 4.34 from (0:inf);
  parameter real side_lpm = 7.96 from (0:inf);
  parameter real side_unit = 1.75 from (0:inf);
  parameter real w_unit = 4 from (0:inf);
  parameter real feed_squares = 40 from (0:inf);
  parameter real island_squares = 40 from (0:inf); // feed of b

  // INDUCTORS AND TRACKS
  parameter real l_port = 296e-12 from (0:inf);
  parameter real l_hp = 391e-12 from (0:inf);
  parameter real l_lp = 471e-12 from (0:inf);
  parameter real r_ca = 0.3, l_ca = 1e-12, r_cb = 0.3, l_cb = 1e-12;
  parameter real r_hpm = 0.4, l_hpm = 7e-12;
  parameter real r_lpa = 0.4, l_lpa = 7e-12, r_lpm = 0.4, l_lpm = 1e-12, r_lpb = 0.4, l_lpb = 7e-12;

  real hp, lp, on0, on1, on2;

  analog begin
    hp = `HIGH(sel);
    lp = 1 - hp;
    on0 = `HIGH(trim0);
    on1 = `HIGH(trim1);
    on2 = `HIGH(trim2);

    // SPDT
    `SWITCH(ca, hpa, g_hpa, w_hp, hp)
    `SWITCH(hpb, cb, g_hpb, w_hp, hp)
    `SWITCH(ca, lpa, g_lpa, w_lp, lp)
    `SWITCH(lpb, cb, g_lpb, w_lp, lp)

    // HIGH-PASS TEE
    `CMIM(hpa, hpm, side_hp, side_hp, hpscale)
    `CMIM(hpb, hpm, side_hp, side_hp, hpscale)
    `TRACK(hpm, hpm_o, r_hpm, l_hpm)
    `COIL(hpm_o, vss, l_hp)
    I(hpm_o) <+ ddt(c_lead * V(hpm_o));

    // LOW-PASS DOUBLE PI
    `TRACK(lpa, lpa_o, r_lpa, l_lpa)
    `TRACK(lpm, lpm_o, r_lpm, l_lpm)
    `TRACK(lpb, lpb_o, r_lpb, l_lpb)
    `COIL(lpa_o, lpm_o, l_lp)
    `COIL(lpm_o, lpb_o, l_lp)

    // TRIM BANK
    `SWITCH(lpm, t0, g_t0, w_unit, on0)
    `SWITCH(lpm, t1, g_t1, 2 * w_unit, on1)
    `SWITCH(lpm, t2, g_t2, 4 * w_unit, on2)

    // PORT SECTIONS
    `COIL(a, ca_o, l_port)
    `TRACK(ca_o, ca, r_ca, l_ca)
    `TRACK(cb, cb_o, r_cb, l_cb)
    `COIL(cb_o, b, l_port)

    // SHUNTS TO VSS
    // The island feeds end on the decoupled mid-bias, which is vss at RF.
    `SHUNT(ca, `JUNCTION(w_hp, hp) + `JUNCTION(w_lp, lp), 0)
    `SHUNT(cb, `JUNCTION(w_hp, hp) + `JUNCTION(w_lp, lp), 0)
    `SHUNT(hpa, `JUNCTION(w_hp, hp), `FEED(feed_squares))
    `SHUNT(hpb, `JUNCTION(w_hp, hp), `FEED(feed_squares))
    `SHUNT(lpa, `JUNCTION(w_lp, lp) + `CMIM_C(side_lpa, side_lpa, 1, lpscale), 0)
    `SHUNT(lpb, `JUNCTION(w_lp, lp) + `CMIM_C(side_lpa, side_lpa, 1, lpscale), 0)
    `SHUNT(lpm, `CMIM_C(side_lpm, side_lpm, 1, lpscale) + `JUNCTION(w_unit, on0) + `JUNCTION(2 * w_unit, on1)
           + `JUNCTION(4 * w_unit, on2), `FEED(feed_squares))
    `SHUNT(t0, `JUNCTION(w_unit, on0) + `CMIM_C(side_unit, side_unit, 1, lpscale), `FEED(feed_squares))
    `SHUNT(t1, `JUNCTION(2 * w_unit, on1) + `CMIM_C(side_unit, side_unit, 2, lpscale), `FEED(feed_squares))
    `SHUNT(t2, `JUNCTION(4 * w_unit, on2) + `CMIM_C(side_unit, side_unit, 4, lpscale), `FEED(feed_squares))
    `SHUNT(a, c_lead, 0)
    `SHUNT(ca_o, c_lead, 0)
    `SHUNT(cb_o, c_lead, 0)
    `SHUNT(b, c_lead, `FEED(island_squares))
    `SHUNT(lpa_o, c_lead, 0)
    `SHUNT(lpm_o, 2 * c_lead, 0)
    `SHUNT(lpb_o, c_lead, 0)
  end
endmodule
