`timescale 1ps / 1fs

// lane models driven by die a's transmit half, which sends a count as user
// data, and the core clocks of both dies at the word rate in unrelated phases
module gait_bench_lanes #(
  parameter int LANES = 1,
  // gait_top's schedule, which the receive die's sequencers must also run
  parameter int IDLE_WORDS = 768,
  parameter int PRBS_WORDS = 4608,
  parameter int COMMA_WORDS = 256,
  parameter int ENCODED_WORDS = 1792
) (
  input  logic                  start,
  input  logic                  rst_a_n,
  input  logic                  ready_b,
  input  logic                  prbs_only,
  input  logic [LANES-1:0][6:0] code_even,
  input  logic [LANES-1:0][6:0] code_odd,
  input  logic [LANES-1:0][5:0] trim_even,
  input  logic [LANES-1:0][5:0] trim_odd,
  output logic                  clk_b,
  output logic                  ready_a,
  output logic [LANES-1:0]      ck2r,
  output logic [LANES-1:0][3:0] rx_e,
  output logic [LANES-1:0][3:0] rx_o
);

  localparam real WORD_PS = 2500.0;
  localparam int MOST_BYTES = 10;

  logic             clk_a;
  logic [LANES-1:0] ck2t;
  logic [7:0]       tx_d;

  // +stagger_bytes=N delays lane l's line by l N / (LANES - 1) bytes,
  // rounded, so the last lane is N bytes behind the first (5 bytes a word)
  int         stagger_bytes;
  int         delay_bytes [LANES];
  logic [7:0] tx_delayed [MOST_BYTES];

  // +mute_lane=L holds lane L's line low from die a's marker step on, so
  // that lane never receives its marker
  int         mute_lane;
  logic       muted;

  initial begin
    if (!$value$plusargs("mute_lane=%d", mute_lane))
      mute_lane = -1;
    if (!$value$plusargs("stagger_bytes=%d", stagger_bytes))
      stagger_bytes = 0;
    assert (stagger_bytes >= 0 && stagger_bytes <= MOST_BYTES) else $fatal(1, "stagger of %0d bytes", stagger_bytes);
    for (int l = 0; l < LANES; l++)
      delay_bytes[l] = LANES == 1 ? 0 : (2 * l * stagger_bytes + LANES - 1) / (2 * (LANES - 1));
    for (int n = 0; n < MOST_BYTES; n++)
      tx_delayed[n] = 8'd0;
  end

  // one byte a ck2t cycle, shifted on the edge that every serialiser takes its byte on
  always @(posedge ck2t[0]) begin
    for (int n = MOST_BYTES - 1; n > 0; n--)
      tx_delayed[n] <= tx_delayed[n - 1];
    tx_delayed[0] <= tx_d;
  end

  for (genvar l = 0; l < LANES; l++) begin : lane
    logic [7:0] tx_lane;

    assign tx_lane = muted && l == mute_lane ? 8'd0 : delay_bytes[l] == 0 ? tx_d : tx_delayed[delay_bytes[l] - 1];

    gait_model_lane #(.DIVIDER_PHASE(l % 4)) model (
      .start(start),
      .ck2t(ck2t[l]),
      .tx_d(tx_lane),
      .code_even(code_even[l]),
      .code_odd(code_odd[l]),
      .trim_even(trim_even[l]),
      .trim_odd(trim_odd[l]),
      .ck2r(ck2r[l]),
      .rx_e(rx_e[l]),
      .rx_o(rx_o[l])
    );
  end

  // transmit die
  logic [2:0]  tx_step, tx_step_schedule;
  logic        tx_ready;
  logic [31:0] tx_data;

  gait_sequencer #(
    .LANES(1),
    .IDLE_WORDS(IDLE_WORDS),
    .PRBS_WORDS(PRBS_WORDS),
    .COMMA_WORDS(COMMA_WORDS),
    .ENCODED_WORDS(ENCODED_WORDS)
  ) sequencer_a (
    .clk(clk_a),
    .rst_n(rst_a_n),
    .ready_in(ready_b),
    .tx_step(tx_step_schedule),
    .tx_ready(tx_ready),
    .ready_out(ready_a),
    // receive steps unused
    .lane_settled(1'b0), .lane_cal_done(1'b0), .lane_trim_fail(1'b0), .lane_train_done(1'b0),
    .lane_train_fail(1'b0), .lane_aligned(1'b0), .lane_fine_done(1'b0), .lane_fine_fail(1'b0),
    .lane_marker(1'b0), .lane_fifo_filled(1'b0),
    .rx_step(), .fifo_start(), .link_up(), .step(), .fault(), .fault_lanes(), .stopped(), .retries()
  );

  // PRBS7 from the start when the bench trains a lane alone
  assign tx_step = prbs_only ? 3'd1 : tx_step_schedule;

  assign muted = tx_step >= 3'd4;

  gait_lane lane_a (
    .clk(clk_a),
    .rst_n(rst_a_n),
    .ck2t(ck2t[0]),
    .tx_step(tx_step),
    .tx_data(tx_data),
    .tx_k(4'b0000),
    .tx_d(tx_d),
    // receive half unused
    .ck2r(1'b0), .rx_e(4'b0000), .rx_o(4'b0000), .rx_step(3'd0), .cal_wait(16'd96), .odd_offset(7'd0),
    .force_code(1'b0), .force_code_even(7'd0), .force_code_odd(7'd0),
    .force_trim(1'b0), .force_trim_even(6'd0), .force_trim_odd(6'd0), .fifo_start(1'b0),
    .code_even(), .code_odd(), .trim_even(), .trim_odd(), .clk_rx(),
    .settled(), .cal_done(), .trim_fail(), .train_done(), .train_fail(), .aligned(), .fine_done(), .fine_fail(),
    .marker_seen(), .status(), .window(), .error_toggle(), .fifo_filled(),
    .rx_data(), .rx_k(), .rx_valid(), .fifo_overflow(), .fifo_underflow(),
    .trace_valid(), .trace_kind(), .trace_line(), .trace_code_even(), .trace_code_odd(),
    .trace_even_errors(), .trace_odd_errors(), .trace_violations()
  );

  always_ff @(posedge clk_a or negedge rst_a_n)
    if (!rst_a_n)
      tx_data <= '0;
    else if (tx_ready)
      tx_data <= tx_data + 32'd1;

  // core clocks
  initial begin
    clk_a = 1'b0;
    #700;
    forever #(WORD_PS / 2) clk_a = ~clk_a;
  end

  initial begin
    clk_b = 1'b0;
    #1300;
    forever #(WORD_PS / 2) clk_b = ~clk_b;
  end

endmodule
