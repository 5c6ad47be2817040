`timescale 1ns/1ps
module meishift_ctrl_tb #(
  parameter int N_APPLY = 7,
  parameter int N_BOOST = 11,
  parameter int N_READY = 13,
  parameter int N_KICK  = 4
);

  localparam int COUNT_W = $clog2(N_READY + 1);
  localparam int KICK_W  = $clog2(N_KICK + 1);
  localparam int SYNC    = 2;
  localparam int PERIOD  = 10;
  localparam int N_RESETTLE = N_KICK + 1; // ready waits one clock with the steady divider alone

  typedef enum {POWER_DOWN, START_UP, APPLY, SETTLE, ACTIVE, RESETTLE} state_t;
  typedef enum {NONE, CODE_FIRST, CLOCK_FIRST, AT_GATE} order_t;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic [3:0] code = 4'b1010;
  logic [2:0] trim180_in = 3'b100;
  logic [2:0] trim90_in = 3'b100;
  wire  [3:0] sel_hp;
  wire  [3:0] sel_lp;
  wire  [2:0] trim180;
  wire  [2:0] trim90;
  wire        ready;
  wire        steady_n;
  wire        boost_n;
  wire        sink;

  int         failures = 0;
  int         unknowns = 0;
  bit         checking = 0;
  int         edges = 0;          // clock edges since en rose
  int         last_change = -100; // edge that sampled the last code change
  logic [3:0] code_seen = 4'bxxxx;
  int         gated_clocks = 0;
  bit         watching = 0;
  int         moved_edge = -100;  // edge on which code_q last moved
  logic [3:0] code_q_seen = 4'bxxxx;
  order_t     edge_order = NONE;
  logic [3:0] edge_code;

`ifdef NETLIST
  meishift_ctrl dut (.*);
`else
  meishift_ctrl #(.N_APPLY(N_APPLY), .N_BOOST(N_BOOST), .N_READY(N_READY), .N_KICK(N_KICK)) dut (.*);
`endif

  // CLOCK
  // edge_order moves code in the same time step as the next rising edge,
  // ahead of the clock event or right behind it.
  always #(PERIOD / 2)
    if (clk || edge_order == NONE || edge_order == AT_GATE) begin
      clk = ~clk;
    end else if (edge_order == CODE_FIRST) begin
      code = edge_code;
      clk = 1'b1;
      edge_order = NONE;
    end else begin
      clk = 1'b1;
      code = edge_code;
      edge_order = NONE;
    end

  // AT_GATE moves code when the AND2 output rises, racing the gate latch
  // and the flops.
  always @(posedge dut.u_clk_and.X)
    if (edge_order == AT_GATE) begin
      code = edge_code;
      edge_order = NONE;
    end

  // REFERENCE
  always @(posedge clk or negedge en)
    if (!en) begin
      edges = 0;
      last_change = -100;
    end else begin
      edges = edges + 1;
      if (code !== code_seen) last_change = edges;
      code_seen = code;
    end

  always @(posedge dut.u_gate.GCLK) gated_clocks++;

  function automatic state_t expected_state();
    int count;
    if (!en || edges < SYNC) return POWER_DOWN;
    count = edges - SYNC < N_READY ? edges - SYNC : N_READY;
    if (count < N_APPLY) return START_UP;
    if (count < N_BOOST) return APPLY;
    if (edges - last_change < N_KICK) return RESETTLE;
    if (edges - last_change < N_RESETTLE) return SETTLE;
    if (count < N_READY) return SETTLE;
    return ACTIVE;
  endfunction

  // REGISTER ACCESS
  // On the netlist every register is a kit flop, so run_logic.sh writes these
  // two, and set_code, from the netlist's instances. A flop is set there by
  // forcing its own delayed D and clock nets for 20 ps.
`ifdef NETLIST
  `include "netlist_state.svh"
`else
  function automatic logic [3:0] code_q_now();
    return dut.code_q;
  endfunction

  task automatic set_state(logic [COUNT_W-1:0] count, logic [KICK_W-1:0] kick, logic ready_q,
                           logic [3:0] code_q_prev);
    dut.count = count;
    dut.kick = kick;
    dut.ready_q = ready_q;
    dut.code_q_prev = code_q_prev;
  endtask
`endif

  // CHECKS
  task automatic fail(string message);
    failures++;
    if (failures <= 30) $display("FAIL %0t ns: %s", $time, message);
  endtask

  task automatic check_outputs(string label);
    state_t     state = expected_state();
    logic [3:0] hp = 4'b0000;
    logic [3:0] lp = 4'b0000;
    logic [2:0] t180 = 3'b000;
    logic [2:0] t90 = 3'b000;
    logic       rdy = state == ACTIVE;
    logic       boost = state == START_UP || state == APPLY || state == RESETTLE;
    logic [33:0] observed = {sel_hp, sel_lp, trim180, trim90, ready, steady_n, boost_n, sink};

    if (!checking) return;
    foreach (observed[i]) if ($isunknown(observed[i])) unknowns++;

    if (state != POWER_DOWN) begin
      t180 = trim180_in;
      t90 = trim90_in;
      lp = 4'b1111;
    end
    if (state != POWER_DOWN && state != START_UP) begin
      hp = code_seen;
      lp = ~code_seen;
    end

    if (sel_hp !== hp || sel_lp !== lp)
      fail($sformatf("%s %s edge %0d: sel_hp %b sel_lp %b, expected %b %b",
                     label, state.name(), edges, sel_hp, sel_lp, hp, lp));
    if (trim180 !== t180 || trim90 !== t90)
      fail($sformatf("%s %s edge %0d: trims %b %b, expected %b %b",
                     label, state.name(), edges, trim180, trim90, t180, t90));
    if (ready !== rdy)
      fail($sformatf("%s %s edge %0d: ready %b", label, state.name(), edges, ready));
    if (steady_n !== (state == POWER_DOWN) || boost_n !== !boost || sink !== (state == POWER_DOWN || boost))
      fail($sformatf("%s %s edge %0d: steady_n %b boost_n %b sink %b",
                     label, state.name(), edges, steady_n, boost_n, sink));
  endtask

  // Edge races may latch the new code on the racing edge or one clock later,
  // so these checks follow code_q itself. The counter is saturated here.
  task automatic check_race(string label);
    bit kicked = edges - moved_edge < N_RESETTLE;
    bit boosted = edges - moved_edge < N_KICK;

    if (!watching) return;
    if (sel_hp !== code_q_seen || sel_lp !== ~code_q_seen)
      fail($sformatf("%s edge %0d: sel_hp %b sel_lp %b with code_q %b",
                     label, edges, sel_hp, sel_lp, code_q_seen));
    if (ready !== !kicked || boost_n !== !boosted || sink !== boosted)
      fail($sformatf("%s edge %0d, %0d after code_q moved: ready %b boost_n %b sink %b",
                     label, edges, edges - moved_edge, ready, boost_n, sink));
  endtask

  string phase = "reset";

  always @(posedge clk) begin
    #(PERIOD / 5);
    if (code_q_now() !== code_q_seen) moved_edge = edges;
    code_q_seen = code_q_now();
    check_outputs(phase);
    check_race(phase);
  end

  always @(negedge clk) begin
    #(PERIOD / 5);
    if (code_q_now() !== code_q_seen) fail($sformatf("%s: code_q moved between rising edges", phase));
    check_outputs(phase);
    check_race(phase);
  end

  // STIMULUS HELPERS
  task automatic cycles(int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic power_down(int n);
    en = 1'b0;
    cycles(n);
    en = 1'b1;
  endtask

  task automatic until_edge(int k);
    while (edges < k) @(negedge clk);
  endtask

  task automatic expect_ready_at(int k);
    while (edges < k - 1) begin
      @(negedge clk);
      if (ready !== 1'b0) fail($sformatf("%s: ready high at edge %0d, before %0d", phase, edges, k));
    end
    @(negedge clk);
    if (ready !== 1'b1) fail($sformatf("%s: ready %b at edge %0d", phase, ready, edges));
  endtask

  logic [3:0] held;
  order_t     race_orders[3] = '{CODE_FIRST, CLOCK_FIRST, AT_GATE};
  string      race_names[3] = '{"code first", "clock first", "code at gate"};

  initial begin
    // RESET FROM UNKNOWN STATE
    // en is high from time zero, so every register starts unknown.
    cycles(5);
    en = 1'b0;
`ifdef NETLIST
    // The code registers have no clear. Left unknown on the netlist, they hold
    // the kick counter unknown through the pessimism of its gates, which a
    // real flop's arbitrary value does not, so they are given two differing
    // values here and the first edge loads the kick.
    set_code(4'b0101, 4'b1010);
    code_q_seen = code_q_now();
`endif
    cycles(1);
    #3 checking = 1;
    en = 1'b1;
    expect_ready_at(SYNC + N_READY);
    code = 4'b0110;
    cycles(12);

    // RECOVERY FROM EVERY COUNTER VALUE
    phase = "recovery";
    for (int value = 0; value < 2 ** COUNT_W; value++) begin
      checking = 0;
      set_state(COUNT_W'(value), KICK_W'(value), value[0], code_q_now() ^ 4'(value));
      @(negedge clk);
      cycles(3);
      power_down(1);
      checking = 1;
      expect_ready_at(SYNC + N_READY);
    end

    // WAKE-UP, CODE 1111
    phase = "wake-up";
    power_down(10);
    code = 4'b1111;
    expect_ready_at(SYNC + N_READY);
    cycles(5);

    // STEADY CODE KEEPS THE CLOCK GATE SHUT
    phase = "steady";
    gated_clocks = 0;
    cycles(20);
    if (gated_clocks != 0) fail($sformatf("steady Active: %0d gated clocks", gated_clocks));

    // SINGLE CHANGE IN ACTIVE
    // The gate opens for the loading edge and the whole Re-settle.
    phase = "change";
    gated_clocks = 0;
    code = 4'b1001;
    @(negedge clk);
    if (ready !== 1'b0 || sel_hp !== 4'b1001 || boost_n !== 1'b0)
      fail("change in Active not applied with ready low and start-up divider on");
    expect_ready_at(edges + N_RESETTLE);
    cycles(10);
    if (gated_clocks != N_RESETTLE + 1)
      fail($sformatf("change: %0d gated clocks, expected %0d", gated_clocks, N_RESETTLE + 1));

    // CHANGE DURING RE-SETTLE
    phase = "re-settle";
    code = 4'b1010;
    cycles(2);
    code = 4'b1100;
    @(negedge clk);
    expect_ready_at(edges + N_RESETTLE);
    cycles(3);

    // CODE CHANGE AT A CLOCK EDGE
    // Each order of pin and clock events is tried from steady Active and
    // again two clocks into a Re-settle.
    for (int resettle = 0; resettle < 2; resettle++)
      foreach (race_orders[i]) begin
        phase = {"edge race, ", race_names[i]};
        checking = 0;
        watching = 1;
        if (resettle) begin
          phase = {phase, " in Re-settle"};
          code = ~code;
          cycles(2);
        end
        edge_code = code ^ 4'(4 * i + 3);
        edge_order = race_orders[i];
        cycles(N_RESETTLE + 4);
        if (code_q_now() !== code || ready !== 1'b1)
          fail($sformatf("%s: code_q %b ready %b with code %b", phase, code_q_now(), ready, code));
        watching = 0;
        checking = 1;
        cycles(1);
      end

    // POWER-DOWN KEEPS THE CODE
    phase = "power-down";
    held = code_q_now();
    @(posedge clk);
    #3 en = 1'b0;
    #1;
    if (sel_hp !== 0 || sel_lp !== 0 || trim180 !== 0 || trim90 !== 0 || ready !== 0
        || steady_n !== 1 || boost_n !== 1 || sink !== 1)
      fail("outputs not cleared at once by en low");
    gated_clocks = 0;
    for (int i = 0; i < 10; i++) begin
      @(negedge clk);
      code = 4'(i);
    end
    if (code_q_now() !== held) fail($sformatf("code_q %b after power-down, expected %b", code_q_now(), held));
    if (gated_clocks != 0) fail($sformatf("power-down: %0d gated clocks", gated_clocks));

    // CODE CHANGE ON EVERY CLOCK FROM APPLY
    phase = "every clock";
    code = 4'b0011;
    en = 1'b1;
    until_edge(SYNC + N_APPLY - 1);
    for (int i = 0; i < 20; i++) begin
      code = code ^ 4'(i % 15 + 1);
      @(negedge clk);
      if (ready !== 1'b0) fail($sformatf("every clock: ready high at edge %0d", edges));
    end
    expect_ready_at(edges + N_RESETTLE);
    cycles(3);

    // LATE CHANGES
    for (int late = N_READY - 2; late <= N_READY + 1; late++) begin
      phase = $sformatf("late change at count %0d", late);
      power_down(2);
      code = 4'b1111;
      until_edge(SYNC + late - 1);
      code = 4'b0101;
      @(negedge clk);
      expect_ready_at(SYNC + late + N_RESETTLE);
      cycles(3);
    end

    // TRIMS FOLLOW THEIR PINS
    phase = "trims";
    trim180_in = 3'b011;
    trim90_in = 3'b110;
    cycles(2);
    power_down(3);
    trim180_in = 3'b111;
    cycles(25);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #100us;
    $display("timeout");
    $fatal(1);
  end

endmodule
