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

  logic       clk_en;
  logic       clk_seq;
  logic       clk_code;
  logic [1:0] sync;
  logic [3:0] count;
  logic [2:0] kick;
  logic [3:0] code_q;
  logic       enabled;
  logic       change;
  logic       gate_seq;
  logic       gate_code;
  logic [3:0] count_next;
  logic [2:0] kick_next;
  logic       applied;
  logic       boost;

  // CLOCK GATING
  // clk reaches nothing but this AND2, so nothing toggles past it in power-down.
  sg13g2_and2_1 u_clk_and (.X(clk_en), .A(clk), .B(en));

  assign change    = code != code_q;
  assign gate_seq  = !ready || kick != 0 || change;
  assign gate_code = count < N_READY || change;

  sg13g2_lgcp_1 u_gate_seq  (.GCLK(clk_seq),  .CLK(clk_en), .GATE(gate_seq));
  sg13g2_lgcp_1 u_gate_code (.GCLK(clk_code), .CLK(clk_en), .GATE(gate_code));

  // SYNCHRONISER
  always_ff @(posedge clk_seq or negedge en)
    if (!en) sync <= '0;
    else     sync <= {sync[0], 1'b1};

  assign enabled = sync[1];

  // COUNTER, KICK AND READY
  always_comb begin
    if (!enabled)              count_next = '0;
    else if (count < N_READY)  count_next = count + 4'd1;
    else                       count_next = 4'(N_READY);

    // A code change restarts the full kick count, so ready stays low for
    // N_KICK clocks after the last change, whatever the state.
    if (change)         kick_next = 3'(N_KICK);
    else if (kick != 0) kick_next = kick - 3'd1;
    else                kick_next = '0;
  end

  always_ff @(posedge clk_seq or negedge en)
    if (!en) begin
      count <= '0;
      kick  <= '0;
      ready <= 1'b0;
    end else begin
      count <= count_next;
      kick  <= kick_next;
      ready <= count_next >= N_READY && kick_next == 0;
    end

  // CODE REGISTER
  // No reset: the latched code survives power-down.
  always_ff @(posedge clk_code)
    code_q <= code;

  // OUTPUTS
  assign applied = enabled && count >= N_APPLY;
  assign boost   = enabled && (count < N_BOOST || kick != 0);

  assign sel_hp   = applied ? code_q : 4'b0000;
  assign sel_lp   = applied ? ~code_q : {4{enabled}};
  assign trim180  = trim180_in & {3{enabled}};
  assign trim90   = trim90_in & {3{enabled}};
  assign steady_n = !enabled;
  assign boost_n  = !boost;
  assign sink     = !enabled || boost;

endmodule
