module gait_lane #(
  parameter int SETTLE_WORDS = 32,
  parameter logic [7:0] CODE_SETTLE_WORDS = 8'd3,
  parameter logic [7:0] DWELL_WORDS = 8'd8,
  parameter logic [7:0] CONFIRM_WORDS = 8'd32
) (
  // transmit half, on the core clock and ck2t
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck2t,
  input  logic [2:0]  tx_step,
  input  logic [31:0] tx_data,
  input  logic [3:0]  tx_k,
  output logic [7:0]  tx_d,

  // receive half, on ck2r and the lane's own word clock
  input  logic        ck2r,
  input  logic [3:0]  rx_e,
  input  logic [3:0]  rx_o,
  input  logic [2:0]  rx_step,
  output logic [6:0]  code_even,
  output logic [6:0]  code_odd,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic        clk_rx,

  // settings from the registers, static while they are used
  input  logic [15:0] cal_wait,
  input  logic [6:0]  odd_offset,
  input  logic        force_code,
  input  logic [6:0]  force_code_even,
  input  logic [6:0]  force_code_odd,
  input  logic        force_trim,
  input  logic [5:0]  force_trim_even,
  input  logic [5:0]  force_trim_odd,

  // step results, levels in the lane's word clock
  output logic        settled,
  output logic        cal_done,
  output logic        trim_fail,
  output logic        train_done,
  output logic        train_fail,
  output logic        aligned,
  output logic        fine_done,
  output logic        fine_fail,
  output logic        marker_seen,
  output logic [7:0]  status,
  output logic [27:0] window,
  output logic        error_toggle,

  // received words on the core clock
  input  logic        fifo_start,
  output logic        fifo_filled,
  output logic [31:0] rx_data,
  output logic [3:0]  rx_k,
  output logic        rx_valid,
  output logic        fifo_overflow,
  output logic        fifo_underflow,

  // one result a dwell
  output logic        trace_valid,
  output logic [2:0]  trace_kind,
  output logic        trace_line,
  output logic [6:0]  trace_code_even,
  output logic [6:0]  trace_code_odd,
  output logic [15:0] trace_even_errors,
  output logic [15:0] trace_odd_errors,
  output logic [15:0] trace_violations
);

  localparam logic [2:0] TX_IDLE = 3'd0;
  localparam logic [2:0] TX_PRBS = 3'd1;
  localparam logic [2:0] TX_COMMA = 3'd2;
  localparam logic [2:0] TX_ENCODED = 3'd3;
  localparam logic [2:0] TX_MARKER = 3'd4;
  localparam logic [2:0] TX_DATA = 3'd5;

  localparam logic [2:0] RX_OFF = 3'd0;
  localparam logic [2:0] RX_SETTLE = 3'd1;
  localparam logic [2:0] RX_CAL = 3'd2;
  localparam logic [2:0] RX_TRAIN = 3'd4;
  localparam logic [2:0] RX_ALIGN = 3'd5;
  localparam logic [2:0] RX_FINE = 3'd6;
  localparam logic [2:0] RX_DATA = 3'd7;

  localparam logic [7:0] K28_5 = 8'hbc;
  localparam logic [7:0] K28_3 = 8'h7c;
  localparam logic [7:0] D21_5 = 8'hb5;

  // transmit words

  // encoded PRBS7 data, the first bit in bit 0, from the all-ones state at
  // the start of the step, as the transistor lane's stream
  function automatic logic [38:0] prbs32(input logic [6:0] state);
    logic [6:0]  s;
    logic [31:0] bits;
    s = state;
    for (int n = 0; n < 32; n++) begin
      bits[n] = s[6] ^ s[5];
      s = {s[5:0], bits[n]};
    end
    return {s, bits};
  endfunction

  logic [39:0] raw_word;
  logic [6:0]  encoded_state;
  logic [31:0] encoded_data;
  logic [38:0] encoded_next;
  logic [31:0] encoder_data;
  logic [3:0]  encoder_k;
  logic [39:0] encoder_code;
  logic [3:0]  encoder_k_invalid;
  logic [2:0]  step_delayed [2];
  logic [39:0] line_word;

  assign encoded_next = prbs32(tx_step == TX_ENCODED ? encoded_state : 7'h7f);
  assign encoded_data = encoded_next[31:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      encoded_state <= 7'h7f;
    else
      encoded_state <= tx_step == TX_ENCODED ? encoded_next[38:32] : 7'h7f;

  always_comb
    case (tx_step)
      TX_COMMA: begin
        encoder_data = {D21_5, D21_5, D21_5, K28_5};
        encoder_k = 4'b0001;
      end
      TX_ENCODED: begin
        encoder_data = encoded_data;
        encoder_k = 4'b0000;
      end
      TX_MARKER: begin
        encoder_data = {K28_3, K28_3, K28_3, K28_5};
        encoder_k = 4'b1111;
      end
      TX_DATA: begin
        encoder_data = tx_data;
        encoder_k = tx_k;
      end
      default: begin
        encoder_data = {4{D21_5}};
        encoder_k = 4'b0000;
      end
    endcase

  gait_encoder encoder (
    .clk(clk),
    .rst_n(rst_n),
    .data(encoder_data),
    .k(encoder_k),
    .code(encoder_code),
    .k_invalid(encoder_k_invalid)
  );

  // raw words bypass the encoder's two words of latency
  logic [39:0] raw_delayed [2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_delayed[0] <= TX_IDLE;
      step_delayed[1] <= TX_IDLE;
      raw_delayed[0] <= '0;
      raw_delayed[1] <= '0;
      line_word <= '0;
    end else begin
      step_delayed[0] <= tx_step;
      step_delayed[1] <= step_delayed[0];
      raw_delayed[0] <= tx_step == TX_PRBS ? raw_word : '0;
      raw_delayed[1] <= raw_delayed[0];
      line_word <= step_delayed[1] == TX_IDLE || step_delayed[1] == TX_PRBS ? raw_delayed[1] : encoder_code;
    end

  logic [7:0] gearbox_d;

  gait_tx_gearbox tx_gearbox (
    .clk(clk),
    .rst_n(rst_n),
    .word(line_word),
    .ck2(ck2t),
    .d(gearbox_d)
  );

  // the gearbox sends 0101 in reset, which a receiver calibrating on the
  // far die would take for an offset, so the line is held low instead
  logic [1:0] line_enable;

  always_ff @(posedge ck2t or negedge rst_n)
    if (!rst_n)
      line_enable <= '0;
    else
      line_enable <= {line_enable[0], 1'b1};

  assign tx_d = line_enable[1] ? gearbox_d : 8'h00;

  // receive words

  logic        rst_rx_n;
  logic [39:0] word;
  logic        word_valid;

  gait_rx_gearbox rx_gearbox (
    .ck2(ck2r),
    .rst_n(rst_n),
    .e(rx_e),
    .o(rx_o),
    .clk_rx(clk_rx),
    .rst_rx_n(rst_rx_n),
    .word(word),
    .valid(word_valid)
  );

  // step command from the core clock, taken once it has held for two words
  logic [2:0] step_meta, step_sync, step_held, step, step_last;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      step_meta <= RX_OFF;
      step_sync <= RX_OFF;
      step_held <= RX_OFF;
      step <= RX_OFF;
      step_last <= RX_OFF;
    end else begin
      step_meta <= rx_step;
      step_sync <= step_meta;
      step_held <= step_sync;
      if (step_sync == step_held)
        step <= step_held;
      step_last <= step;
    end

  logic entering;
  assign entering = step != step_last;

  logic restart;
  assign restart = entering && (step == RX_OFF || step == RX_SETTLE);

  // settling on idle
  logic [5:0] settle_count;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      settle_count <= '0;
      settled <= 1'b0;
    end else if (step != RX_SETTLE) begin
      settle_count <= '0;
      if (restart)
        settled <= 1'b0;
    end else if (settle_count == 6'(SETTLE_WORDS - 1))
      settled <= 1'b1;
    else
      settle_count <= settle_count + 6'd1;

  // register overrides, static while they are set
  logic force_code_sync, force_trim_sync;
  logic [1:0] force_meta;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      force_meta <= '0;
      force_code_sync <= 1'b0;
      force_trim_sync <= 1'b0;
    end else begin
      force_meta <= {force_trim, force_code};
      {force_trim_sync, force_code_sync} <= force_meta;
    end

  // offset calibration; a trim at a range end holds until reset
  logic [5:0] cal_trim_even, cal_trim_odd;
  logic       cal_busy, cal_finished, cal_fail_even, cal_fail_odd;

  gait_offset_cal offset_cal (
    .clk(clk_rx),
    .rst_n(rst_rx_n),
    .stop(restart),
    .start(entering && step == RX_CAL && !trim_fail && !force_trim_sync),
    .wait_words(cal_wait),
    .word(word),
    .trim_even(cal_trim_even),
    .trim_odd(cal_trim_odd),
    .busy(cal_busy),
    .done(cal_finished),
    .fail_even(cal_fail_even),
    .fail_odd(cal_fail_odd)
  );

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      trim_even <= '0;
      trim_odd <= '0;
      cal_done <= 1'b0;
      trim_fail <= 1'b0;
    end else begin
      trim_even <= force_trim_sync ? force_trim_even : cal_trim_even;
      trim_odd <= force_trim_sync ? force_trim_odd : cal_trim_odd;
      if (restart)
        cal_done <= 1'b0;
      else if (step == RX_CAL && !entering && (cal_finished && !cal_busy || force_trim_sync))
        cal_done <= 1'b1;
      if (step == RX_CAL && !entering && cal_finished && (cal_fail_even || cal_fail_odd))
        trim_fail <= 1'b1;
    end

  // checker and decoder on the raw word
  logic [4:0] even_errors, odd_errors;
  logic       prbs_locked, transition;

  logic check_restart;

  gait_prbs prbs (
    .clk(clk),
    .rst_n(rst_n),
    .restart(tx_step != TX_PRBS),
    .pattern(raw_word),
    .clk_rx(clk_rx),
    .rst_rx_n(rst_rx_n),
    .check_restart(check_restart),
    .word_raw(word),
    .even_errors(even_errors),
    .odd_errors(odd_errors),
    .locked(prbs_locked),
    .transition(transition)
  );

  logic        align_enable;
  logic        decoder_aligned;
  logic [5:0]  decoder_offset;
  logic [31:0] decoded_data;
  logic [3:0]  decoded_k;
  logic [3:0]  code_error, disparity_error;
  logic        marker;
  logic [39:0] word_aligned;

  gait_decoder decoder (
    .clk_rx(clk_rx),
    .rst_n(rst_rx_n),
    .word_raw(word),
    .align_enable(align_enable),
    .aligned(decoder_aligned),
    .offset(decoder_offset),
    .data(decoded_data),
    .k(decoded_k),
    .code_error(code_error),
    .disparity_error(disparity_error),
    .marker(marker),
    .word_aligned(word_aligned)
  );

  // the decoder searches again at each rising edge of align_enable, so its
  // flag counts only two words after the edge
  logic [1:0] align_age;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      align_enable <= 1'b0;
      align_age <= '0;
      aligned <= 1'b0;
    end else begin
      align_enable <= step == RX_ALIGN;
      if (restart)
        align_age <= '0;
      else if (align_enable && align_age != 2'd3)
        align_age <= align_age + 2'd1;
      aligned <= align_age == 2'd3 && decoder_aligned;
    end

  // eye training
  logic train_busy, train_finished, train_failed;
  logic fine_running;

  gait_eye_train eye_train (
    .clk(clk_rx),
    .rst_n(rst_rx_n),
    .stop(restart),
    .start_coarse(entering && step == RX_TRAIN),
    .start_fine(entering && step == RX_FINE),
    .settle_words(CODE_SETTLE_WORDS),
    .dwell_words(DWELL_WORDS),
    .confirm_words(CONFIRM_WORDS),
    .odd_offset({odd_offset[6], odd_offset}),
    .even_errors(even_errors),
    .odd_errors(odd_errors),
    .locked(prbs_locked),
    .transition(transition),
    .violations(code_error | disparity_error),
    .aligned(decoder_aligned),
    .force_even(force_code_sync),
    .force_odd(force_code_sync),
    .force_code_even(force_code_even),
    .force_code_odd(force_code_odd),
    .code_even(code_even),
    .code_odd(code_odd),
    .check_restart(check_restart),
    .busy(train_busy),
    .done(train_finished),
    .fail(train_failed),
    .window_even_low(window[6:0]),
    .window_even_high(window[13:7]),
    .window_odd_low(window[20:14]),
    .window_odd_high(window[27:21]),
    .fine_even_low(),
    .fine_even_high(),
    .fine_odd_low(),
    .fine_odd_high(),
    .trace_valid(trace_valid),
    .trace_kind(trace_kind),
    .trace_line(trace_line),
    .trace_code_even(trace_code_even),
    .trace_code_odd(trace_code_odd),
    .trace_even_errors(trace_even_errors),
    .trace_odd_errors(trace_odd_errors),
    .trace_violations(trace_violations)
  );

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      train_done <= 1'b0;
      train_fail <= 1'b0;
      fine_done <= 1'b0;
      fine_fail <= 1'b0;
      fine_running <= 1'b0;
    end else if (restart) begin
      train_done <= 1'b0;
      train_fail <= 1'b0;
      fine_done <= 1'b0;
      fine_fail <= 1'b0;
      fine_running <= 1'b0;
    end else begin
      if (entering && step == RX_FINE)
        fine_running <= 1'b1;
      if (!train_busy && !fine_running && step == RX_TRAIN && !entering) begin
        train_done <= train_finished;
        train_fail <= train_failed;
      end
      if (!train_busy && fine_running && step == RX_FINE && !entering) begin
        fine_done <= train_finished;
        fine_fail <= train_failed;
      end
    end

  // words from the marker on, which the FIFO holds until every lane has it
  logic write;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      marker_seen <= 1'b0;
      write <= 1'b0;
    end else if (restart) begin
      marker_seen <= 1'b0;
      write <= 1'b0;
    end else if (step == RX_DATA && marker) begin
      marker_seen <= 1'b1;
      write <= 1'b1;
    end

  // one toggle for every data word with a decoder violation
  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n)
      error_toggle <= 1'b0;
    else if (write && (code_error | disparity_error) != '0)
      error_toggle <= ~error_toggle;

  // lane status: the last step done, and the causes that end a step
  logic [3:0] progress;

  always_comb
    if (marker_seen)
      progress = 4'd6;
    else if (fine_done)
      progress = 4'd5;
    else if (aligned)
      progress = 4'd4;
    else if (train_done)
      progress = 4'd3;
    else if (cal_done)
      progress = 4'd2;
    else if (settled)
      progress = 4'd1;
    else
      progress = 4'd0;

  logic trim_fail_even, trim_fail_odd;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      trim_fail_even <= 1'b0;
      trim_fail_odd <= 1'b0;
    end else if (step == RX_CAL && !entering && cal_finished) begin
      trim_fail_even <= trim_fail_even | cal_fail_even;
      trim_fail_odd <= trim_fail_odd | cal_fail_odd;
    end

  assign status = {fine_fail, train_fail, trim_fail_odd, trim_fail_even, progress};

  // both sides of the FIFO are held in reset while the step is off, so a
  // retry starts again from an empty FIFO with clear flags
  logic [35:0] fifo_data;
  logic        write_run, read_run;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n)
      write_run <= 1'b0;
    else
      write_run <= step != RX_OFF;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      read_run <= 1'b0;
    else
      read_run <= rx_step != RX_OFF;

  gait_rx_fifo fifo (
    .wclk(clk_rx),
    .wrst_n(write_run),
    .wdata({decoded_k, decoded_data}),
    .wen(write || (step == RX_DATA && marker)),
    .rclk(clk),
    .rrst_n(read_run),
    .start(fifo_start),
    .rdata(fifo_data),
    .rvalid(rx_valid),
    .overflow(fifo_overflow),
    .underflow(fifo_underflow),
    .level(),
    .filled(fifo_filled)
  );

  assign {rx_k, rx_data} = fifo_data;

endmodule
