// Wake-up sequencer, code register and clock gating for the meishift switch bias.
module meishift_ctrl #(
  parameter int N_APPLY = 7,
  parameter int N_BOOST = 11,
  parameter int N_READY = 13,
  parameter int N_KICK  = 4
) (
  input  logic       clk,
  input  logic       en,
  input  logic [3:0] code,
  input  logic [2:0] trim180_in,
  input  logic [2:0] trim90_in,
  output logic [3:0] sel_hp,
  output logic [3:0] sel_lp,
  output logic [2:0] trim180,
  output logic [2:0] trim90,
  output logic       ready,
  output logic       steady_n,
  output logic       boost_n,
  output logic       sink
);

  localparam int COUNT_W = $clog2(N_READY + 1);
  localparam int KICK_W  = $clog2(N_KICK + 1);

  logic               clk_en;
  logic               clk_gated;
  logic [1:0]         sync;
  logic [COUNT_W-1:0] count;
  logic [KICK_W-1:0]  kick;
  logic               ready_q;
  logic [3:0]         code_q;
  logic [3:0]         code_q_prev;
  logic               enabled;
  logic               moved;        // code_q changed on the last gated edge
  logic               gate;
  logic [COUNT_W-1:0] count_next;
  logic [KICK_W-1:0]  kick_next;
  logic               applied;
  logic               boost;

  // PARAMETER CHECKS
  // The counter saturates at N_READY, so a later start-up count would never end.
  if (N_APPLY < 1 || N_APPLY > N_BOOST || N_BOOST > N_READY)
    $error("meishift_ctrl: the counts must satisfy 1 <= N_APPLY <= N_BOOST <= N_READY");
  if (N_KICK < 2)
    $error("meishift_ctrl: N_KICK must be at least 2 for the start-up divider pulse");
  if (N_READY >= 2 ** COUNT_W || N_KICK >= 2 ** KICK_W)
    $error("meishift_ctrl: count or kick register too narrow for its parameter");

  // CLOCK GATING
  // clk reaches nothing but this AND2, so nothing toggles past it in power-down.
  // One gate clocks every flop. The pin compare only opens it, so a code edge
  // that races the latch either clocks the whole state or none of it.
  sg13g2_and2_1 u_clk_and (.X(clk_en), .A(clk), .B(en));

  assign moved = code_q != code_q_prev;
  assign gate  = !ready_q || kick != 0 || code != code_q || moved;

  sg13g2_lgcp_1 u_gate (.GCLK(clk_gated), .CLK(clk_en), .GATE(gate));

  // SYNCHRONISER
  always_ff @(posedge clk_gated or negedge en)
    if (!en) sync <= '0;
    else     sync <= {sync[0], 1'b1};

  assign enabled = sync[1];

  // COUNTER, KICK AND READY
  // The kick is loaded from the two code registers and never from the pin,
  // because a pin edge at the clock edge can move code_q without reaching
  // the kick flops.
  always_comb begin
    if (!enabled)              count_next = '0;
    else if (count < N_READY)  count_next = count + 1'b1;
    else                       count_next = COUNT_W'(N_READY);

    if (moved)          kick_next = KICK_W'(N_KICK);
    else if (kick != 0) kick_next = kick - 1'b1;
    else                kick_next = '0;
  end

  always_ff @(posedge clk_gated or negedge en)
    if (!en) begin
      count   <= '0;
      kick    <= '0;
      ready_q <= 1'b0;
    end else begin
      count   <= count_next;
      kick    <= kick_next;
      ready_q <= count_next >= N_READY && kick_next == 0;
    end

  // CODE REGISTERS
  // No reset: the latched code survives power-down.
  always_ff @(posedge clk_gated) begin
    code_q      <= code;
    code_q_prev <= code_q;
  end

  // OUTPUTS
  assign applied = enabled && count >= N_APPLY;
  // The start-up divider lets go one clock before ready, so the charge that
  // its switches drop on the mid-bias is gone when ready rises.
  assign boost   = enabled && (count < N_BOOST || kick > 1 || moved);

  assign sel_hp   = applied ? code_q : 4'b0000;
  assign sel_lp   = applied ? ~code_q : {4{enabled}};
  assign trim180  = trim180_in & {3{enabled}};
  assign trim90   = trim90_in & {3{enabled}};
  assign steady_n = !enabled;
  assign boost_n  = !boost;
  assign sink     = !enabled || boost;

  // ready drops one clock-to-Q after code_q moves. On the next edge the
  // compare settles while ready_q falls, and ready_q reaches the AND through
  // fewer gates than the compare, so ready does not pulse high there.
  assign ready = ready_q && kick == 0 && !moved;

endmodule
