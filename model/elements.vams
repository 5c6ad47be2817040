// SHARED ELEMENTS OF THE BIT MODELS
// Sizes are in um, as in the SPICE netlists. Each branch gets exactly one
// contribution statement: OpenVAF models lose part of a branch that two
// statements feed, so every shunt to vss is summed first and stamped once.

`define PASSIVE_PARAMETERS \
  parameter real cmim_area = 1.5e-3 from (0:inf);      /* F/m2 of cap_cmim */ \
  parameter real cmim_perimeter = 40e-12 from [0:inf); /* F/m of its edge */ \
  parameter real rppd_square = 260 from (0:inf);       /* ohm, a square with its share of the heads */ \
  parameter real hpscale = 1 from (0:inf);             /* high-pass capacitors, fitted per sample */ \
  parameter real lpscale = 1 from (0:inf);             /* low-pass and shunt capacitors, the same */ \
  parameter real q = 12 from (0:inf); \
  parameter real f0 = 16.8e9 from (0:inf); \
  parameter real l_lead = 20.001e-12 from [0:inf);     /* each end of an inductor */ \
  parameter real c_lead = 15e-15 from [0:inf);

`define SWITCH_PARAMETERS \
  parameter real ron_w = 1.3e-3 from (0:inf);    /* ohm m, Ron times width */ \
  parameter real coff_w = 0.1e-9 from [0:inf);   /* F/m from drain to source when off */ \
  parameter real cjon_w = 0.24e-9 from [0:inf);  /* F/m, each terminal to vss when on */ \
  parameter real cjoff_w = 0.24e-9 from [0:inf); /* F/m, each terminal to vss when off */ \
  parameter real cgon_w = 0.5e-9 from [0:inf);   /* F/m, each terminal to the gate when on */ \
  parameter real cgoff_w = 0.2e-9 from [0:inf);  /* F/m, each terminal to the gate when off */ \
  parameter real cbon_w = 0.1e-9 from [0:inf);   /* F/m, gate to vss when on */ \
  parameter real cboff_w = 0.1e-9 from [0:inf);  /* F/m, gate to vss when off */ \
  parameter real gate_squares = 80 from (0:inf); /* rppd gate feed from the AC-grounded control line */ \
  parameter real rscale = 1 from (0:inf);        /* this bit's Ron, fitted per sample */ \
  parameter real kscale = 1 from (0:inf);        /* this bit's switch capacitances, fitted per sample */

// 1 for a control input above half of 1.2 V, else 0
`define HIGH(pin) (V(pin, vss) > 0.6 ? 1 : 0)

// sg13_lv_nmos switch of w um with its gate at g, on = 1 or 0: Ron or Coff
// between p and n, and each terminal's capacitance to the gate. The gate
// floats at RF behind its feed, so the wiring on it reaches the channel.
`define SWITCH(p, n, g, w, on) \
  I(p, n) <+ (on) * V(p, n) * (w) * 1e-6 / (rscale * ron_w) \
    + ddt((1 - (on)) * kscale * coff_w * (w) * 1e-6 * V(p, n)); \
  I(p, g) <+ ddt(kscale * ((on) * cgon_w + (1 - (on)) * cgoff_w) * (w) * 1e-6 * V(p, g)); \
  I(n, g) <+ ddt(kscale * ((on) * cgon_w + (1 - (on)) * cgoff_w) * (w) * 1e-6 * V(n, g)); \
  I(g, vss) <+ V(g, vss) / (rppd_square * gate_squares) \
    + ddt(kscale * ((on) * cbon_w + (1 - (on)) * cboff_w) * (w) * 1e-6 * V(g, vss));

// junction capacitance at each terminal of that switch, in both states
`define JUNCTION(w, on) (kscale * ((on) * cjon_w + (1 - (on)) * cjoff_w) * (w) * 1e-6)

// count cap_cmim of w by l um in parallel, times a fitted scale
`define CMIM_C(w, l, count, scale) \
  ((count) * (scale) * (cmim_area * (w) * (l) * 1e-12 + cmim_perimeter * 2 * ((w) + (l)) * 1e-6))
`define CMIM(p, n, w, l, scale) \
  I(p, n) <+ ddt(`CMIM_C(w, l, 1, scale) * V(p, n));

// conductance of an rppd of the given squares
`define FEED(squares) (1 / (rppd_square * (squares)))

// every capacitance and conductance from a node to vss
`define SHUNT(x, c, g) \
  I(x, vss) <+ (g) * V(x, vss) + ddt((c) * V(x, vss));

// lumped inductor with a Q of q at f0 and its two connection inductances in
// series; their capacitors go into the SHUNT of each end
`define COIL(p, n, l) \
  V(p, n) <+ 2 * `M_PI * f0 * (l) / q * I(p, n) + ddt(((l) + 2 * l_lead) * I(p, n));

// series track between a core pin and its outside node
`define TRACK(p, n, r, l) \
  V(p, n) <+ (r) * I(p, n) + ddt((l) * I(p, n));
