`timescale 1ps / 1fs

// one lane trained end to end: the transmit half of die a and the receive
// half of die b, each with its own sequencer, around the lane's model
module gait_train_lane;

  // settings
  string out_path;
  real   tx_release_ns, rx_release_ns, limit_ns;
  int    data_words, window_scan;
  bit    ready_cut, settle_cut, stop_after_train, stop_after_cal, clock_sweep, train_only;

  // dies a (transmit) and b (receive)
  logic clk_b;
  logic rst_a_n, rst_b_n;
  logic ready_a, ready_b;

  logic        ck2r;
  logic [3:0]  rx_e, rx_o;
  logic [6:0]  code_even, code_odd;
  logic [5:0]  trim_even, trim_odd;

  logic start;

  gait_bench_lanes lanes (.ready_b(ready_b && !ready_cut), .prbs_only(train_only), .*);

  // receive die
  logic [2:0]  rx_step_b;
  logic        settled, cal_done, trim_fail, train_done, train_fail;
  logic        aligned, fine_done, fine_fail, marker_seen;
  logic        fifo_start, link_up;
  logic [3:0]  step, fault;
  logic [7:0]  retries;
  logic [31:0] rx_data;
  logic [3:0]  rx_k;
  logic        rx_valid, overflow, underflow, fifo_filled;
  logic [7:0]  lane_status;
  logic        clk_rx;

  logic        trace_valid;
  logic [2:0]  trace_kind;
  logic        trace_line;
  logic [6:0]  trace_code_even, trace_code_odd;
  logic [15:0] trace_even_errors, trace_odd_errors, trace_violations;

  // the receive sequencer, and one that starts training 8 words after
  // PRBS7 is sent, with no settle, for the case that needs it
  logic [2:0]  rx_step_normal, rx_step_quick;
  logic        ready_normal, ready_quick, start_normal, start_quick, up_normal, up_quick;
  logic [3:0]  step_normal, step_quick, fault_normal, fault_quick;
  logic [7:0]  retries_normal, retries_quick;

  gait_sequencer #(.LANES(1)) sequencer_b (
    .clk(clk_b),
    .rst_n(rst_b_n),
    .ready_in(ready_a),
    .tx_step(),
    .tx_ready(),
    .rx_step(rx_step_normal),
    .lane_settled(settled),
    .lane_cal_done(cal_done),
    .lane_trim_fail(trim_fail),
    .lane_train_done(train_done),
    .lane_train_fail(train_fail),
    .lane_aligned(aligned),
    .lane_fine_done(fine_done),
    .lane_fine_fail(fine_fail),
    .lane_marker(marker_seen),
    .lane_fifo_filled(fifo_filled),
    .ready_out(ready_normal),
    .fifo_start(start_normal),
    .link_up(up_normal),
    .step(step_normal),
    .fault(fault_normal),
    .fault_lanes(),
    .stopped(),
    .retries(retries_normal)
  );

  gait_sequencer #(.LANES(1), .PRBS_SETTLE_WORDS(-24)) sequencer_quick (
    .clk(clk_b),
    .rst_n(rst_b_n),
    .ready_in(ready_a),
    .tx_step(),
    .tx_ready(),
    .rx_step(rx_step_quick),
    .lane_settled(settled),
    .lane_cal_done(cal_done),
    .lane_trim_fail(trim_fail),
    .lane_train_done(train_done),
    .lane_train_fail(train_fail),
    .lane_aligned(aligned),
    .lane_fine_done(fine_done),
    .lane_fine_fail(fine_fail),
    .lane_marker(marker_seen),
    .lane_fifo_filled(fifo_filled),
    .ready_out(ready_quick),
    .fifo_start(start_quick),
    .link_up(up_quick),
    .step(step_quick),
    .fault(fault_quick),
    .fault_lanes(),
    .stopped(),
    .retries(retries_quick)
  );

  // training alone: PRBS7 from the start, and the receive steps from the bench
  logic [2:0] rx_step_bench;

  assign rx_step_b = train_only ? rx_step_bench : settle_cut ? rx_step_quick : rx_step_normal;
  assign ready_b = settle_cut ? ready_quick : ready_normal;
  assign fifo_start = settle_cut ? start_quick : start_normal;
  assign link_up = settle_cut ? up_quick : up_normal;
  assign step = settle_cut ? step_quick : step_normal;
  assign fault = settle_cut ? fault_quick : fault_normal;
  assign retries = settle_cut ? retries_quick : retries_normal;

  // registers of die b, set from the bench
  logic        force_code;
  logic [6:0]  force_code_even, force_code_odd;
  logic [15:0] cal_wait;

  gait_lane lane_b (
    .clk(clk_b),
    .rst_n(rst_b_n),
    .ck2t(1'b0),
    .tx_step(3'd0),
    .tx_data(32'd0),
    .tx_k(4'b0000),
    .tx_d(),
    .ck2r(ck2r),
    .rx_e(rx_e),
    .rx_o(rx_o),
    .rx_step(rx_step_b),
    .code_even(code_even),
    .code_odd(code_odd),
    .trim_even(trim_even),
    .trim_odd(trim_odd),
    .clk_rx(clk_rx),
    .cal_wait(cal_wait),
    .odd_offset(7'd0),
    .force_code(force_code),
    .force_code_even(force_code_even),
    .force_code_odd(force_code_odd),
    .force_trim(1'b0),
    .force_trim_even(6'd0),
    .force_trim_odd(6'd0),
    .settled(settled),
    .cal_done(cal_done),
    .trim_fail(trim_fail),
    .train_done(train_done),
    .train_fail(train_fail),
    .aligned(aligned),
    .fine_done(fine_done),
    .fine_fail(fine_fail),
    .marker_seen(marker_seen),
    .status(lane_status),
    .window(),
    .error_toggle(),
    .fifo_start(fifo_start),
    .fifo_filled(fifo_filled),
    .rx_data(rx_data),
    .rx_k(rx_k),
    .rx_valid(rx_valid),
    .fifo_overflow(overflow),
    .fifo_underflow(underflow),
    .trace_valid(trace_valid),
    .trace_kind(trace_kind),
    .trace_line(trace_line),
    .trace_code_even(trace_code_even),
    .trace_code_odd(trace_code_odd),
    .trace_even_errors(trace_even_errors),
    .trace_odd_errors(trace_odd_errors),
    .trace_violations(trace_violations)
  );

  int          file;
  int          words_checked, word_errors;
  logic [31:0] expected;
  realtime     rx_release, up_time;

  always @(posedge clk_b)
    if (rx_valid && link_up && (words_checked > 0 || rx_k === 4'b0000)) begin
      if (words_checked > 0 && (rx_data !== expected || rx_k !== 4'b0000))
        word_errors++;
      expected = rx_data + 32'd1;
      words_checked++;
    end

  // the dwells of the last attempt only
  string      trace [$];
  logic [7:0] retries_seen;

  // codes and trims at the centre that the first pass picked last, its first pair dwell, kept
  // over every attempt for the margin of a link that does not come up
  logic [2:0] kind_last;
  int         centre_code_even, centre_code_odd, centre_trim_even, centre_trim_odd;
  bit         centre_seen;

  always @(posedge clk_rx)
    if (trace_valid) begin
      if (retries != retries_seen && !train_only) begin
        trace.delete();
        retries_seen = retries;
      end
      if (trace_kind == 3'd3 && kind_last == 3'd0) begin
        centre_code_even = int'(trace_code_even);
        centre_code_odd = int'(trace_code_odd);
        centre_trim_even = int'(trim_even);
        centre_trim_odd = int'(trim_odd);
        centre_seen = 1'b1;
      end
      kind_last = trace_kind;
      case (trace_kind)
        3'd0: trace.push_back($sformatf("sweep %0d %0d %0d %0d", trace_code_even, trace_code_odd,
                                        trace_even_errors, trace_odd_errors));
        3'd3: trace.push_back($sformatf("pair %0d %0d %0d %0d", trace_code_even, trace_code_odd,
                                        trace_even_errors, trace_odd_errors));
        3'd1: trace.push_back($sformatf("fine %s %0d %0d", trace_line ? "odd" : "even",
                                        trace_line ? trace_code_odd : trace_code_even, trace_violations));
        3'd4: trace.push_back($sformatf("edge %s %0d %0d", trace_line ? "odd" : "even",
                                        trace_line ? trace_code_odd : trace_code_even, trace_violations));
        default: ;
      endcase
    end

  // live codes may only step by one
  int         code_jumps;
  logic [6:0] even_last, odd_last;

  always @(code_even or code_odd) begin
    if ($realtime > 0 && (int'(code_even) - int'(even_last) > 1 || int'(even_last) - int'(code_even) > 1 ||
                          int'(code_odd) - int'(odd_last) > 1 || int'(odd_last) - int'(code_odd) > 1))
      code_jumps++;
    even_last = code_even;
    odd_last = code_odd;
  end

  // core words of the last train step up to the lane's result, against
  // the sequencer's train time-out
  int         train_words;
  logic [2:0] step_last;

  always @(posedge clk_b) begin
    if (rx_step_b == 3'd4 && step_last != 3'd4)
      train_words = 1;
    else if (rx_step_b == 3'd4 && train_done !== 1'b1 && train_fail !== 1'b1)
      train_words++;
    step_last = rx_step_b;
  end

  logic [6:0] trained_even, trained_odd;
  int         trained_errors;

  // the FIFO's flags while the lane clock crosses the whole delay range
  int fifo_flags;

  always @(posedge clk_b)
    if (link_up === 1'b1 && (overflow || underflow))
      fifo_flags++;

  task automatic sweep_clock();
    force_code_odd = code_odd;
    force_code_even = code_even;
    force_code = 1'b1;
    for (int c = code_even; c >= 0; c--) begin
      force_code_even = 7'(c);
      repeat (2) @(posedge clk_b);
    end
    for (int c = 0; c <= 127; c++) begin
      force_code_even = 7'(c);
      repeat (2) @(posedge clk_b);
    end
    repeat (16) @(posedge clk_b);
  endtask

  // data errors at each code of one line, outwards from its trained code
  // to the first failing code on each side, the other line held, as a
  // reference for the trained centre
  string scan [$];

  task automatic scan_side(input bit odd_line, input int direction, input int limit);
    int errors_before;
    for (int c = odd_line ? int'(trained_odd) : int'(trained_even); c >= 0 && c <= 127; c += direction) begin
      while ((odd_line ? int'(code_odd) : int'(code_even)) != c) begin
        if (odd_line)
          force_code_odd = 7'(c);
        else
          force_code_even = 7'(c);
        @(posedge clk_b);
      end
      repeat (3) @(posedge clk_b);
      errors_before = word_errors;
      repeat (6) @(posedge clk_b);
      scan.push_back($sformatf("scan %s %0d %0d", odd_line ? "odd" : "even", c, word_errors - errors_before));
      if (word_errors != errors_before || (c - (odd_line ? int'(trained_odd) : int'(trained_even))) * direction >= limit)
        break;
    end
  endtask

  task automatic scan_line(input bit odd_line, input int limit);
    force_code_even = trained_even;
    force_code_odd = trained_odd;
    force_code = 1'b1;
    scan_side(odd_line, 1, limit);
    scan_side(odd_line, -1, limit);
    force_code_even = trained_even;
    force_code_odd = trained_odd;
    while (code_even != trained_even || code_odd != trained_odd)
      @(posedge clk_b);
    repeat (16) @(posedge clk_b);
  endtask

  initial begin
    file = 0;
    words_checked = 0;
    word_errors = 0;
    retries_seen = 0;
    kind_last = 3'd7;
    centre_seen = 1'b0;
    code_jumps = 0;
    train_words = 0;
    step_last = 3'd0;
    fifo_flags = 0;
    even_last = 0;
    odd_last = 0;
    rst_a_n = 1'b0;
    rst_b_n = 1'b0;
    start = 1'b0;
    force_code = 1'b0;
    force_code_even = 7'd0;
    force_code_odd = 7'd0;

    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "gait_train_lane: +out=FILE missing");
    if (!$value$plusargs("tx_release_ns=%f", tx_release_ns))
      tx_release_ns = 20.0;
    if (!$value$plusargs("rx_release_ns=%f", rx_release_ns))
      rx_release_ns = 20.0;
    if (!$value$plusargs("limit_ns=%f", limit_ns))
      limit_ns = 60000.0;
    if (!$value$plusargs("data_words=%d", data_words))
      data_words = 64;
    if (!$value$plusargs("cal_wait=%d", cal_wait))
      cal_wait = 16'd96;
    if (!$value$plusargs("window_scan=%d", window_scan))
      window_scan = 0;
    ready_cut = $test$plusargs("ready_cut");
    settle_cut = $test$plusargs("settle_cut");
    stop_after_train = $test$plusargs("stop_after_train");
    clock_sweep = $test$plusargs("clock_sweep");
    train_only = $test$plusargs("train_only");
    stop_after_cal = $test$plusargs("stop_after_cal");
    stop_after_train = stop_after_train || train_only;
    rx_step_bench = 3'd0;

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "gait_train_lane: cannot open %s", out_path);

    #1000;
    start = 1'b1;

    fork
      begin
        #(tx_release_ns * 1000.0);
        rst_a_n = 1'b1;
      end
      begin
        #(rx_release_ns * 1000.0);
        rst_b_n = 1'b1;
        rx_release = $realtime;
      end
    join_none

    fork
      begin
        if (train_only) begin
          wait (rst_b_n === 1'b1);
          repeat (16) @(posedge clk_b);
          rx_step_bench = 3'd1;
          wait (settled === 1'b1);
          rx_step_bench = 3'd4;
        end
        if (stop_after_cal) begin
          wait (cal_done === 1'b1);
          up_time = $realtime;
          // the lane's trim outputs take the calibrator's result a word after
          // cal_done, so the trims are read once they have settled
          repeat (4) @(posedge clk_rx);
        end else if (stop_after_train) begin
          wait (train_done === 1'b1 || train_fail === 1'b1);
          up_time = $realtime;
        end else begin
          wait (link_up === 1'b1);
          up_time = $realtime;
          wait (words_checked >= data_words);
        end
      end
      begin
        #(limit_ns * 1000.0);
      end
    join_any
    disable fork;

    trained_even = code_even;
    trained_odd = code_odd;
    trained_errors = word_errors;
    if (clock_sweep && link_up === 1'b1)
      sweep_clock();
    if (window_scan > 0 && link_up === 1'b1 && clock_sweep) begin
      force_code_even = trained_even;
      force_code_odd = trained_odd;
      while (code_even != trained_even)
        @(posedge clk_b);
      repeat (16) @(posedge clk_b);
      scan_line(1'b0, window_scan);
      scan_line(1'b1, window_scan);
    end
    if (window_scan > 0 && link_up === 1'b1 && !clock_sweep) begin
      scan_line(1'b0, window_scan);
      scan_line(1'b1, window_scan);
    end

    $fdisplay(file, "trim_even %0d", trim_even);
    $fdisplay(file, "trim_odd %0d", trim_odd);
    $fdisplay(file, "code_even %0d", trained_even);
    $fdisplay(file, "code_odd %0d", trained_odd);
    $fdisplay(file, "status %0d", step);
    $fdisplay(file, "fault %0d", fault);
    $fdisplay(file, "retries %0d", retries);
    $fdisplay(file, "lane_status %0d", lane_status);
    $fdisplay(file, "data_words %0d", words_checked);
    $fdisplay(file, "data_errors %0d", trained_errors);
    $fdisplay(file, "code_jumps %0d", code_jumps);
    $fdisplay(file, "train_words %0d", train_words);
    if (centre_seen) begin
      $fdisplay(file, "centre_code_even %0d", centre_code_even);
      $fdisplay(file, "centre_code_odd %0d", centre_code_odd);
      $fdisplay(file, "centre_trim_even %0d", centre_trim_even);
      $fdisplay(file, "centre_trim_odd %0d", centre_trim_odd);
    end
    if (clock_sweep)
      $fdisplay(file, "fifo_flags %0d", fifo_flags);
    if (stop_after_cal ? cal_done === 1'b1 : stop_after_train ? train_done === 1'b1 :
        link_up === 1'b1 && words_checked >= data_words)
      $fdisplay(file, "train_ns %.1f", (up_time - rx_release) / 1000.0);

    // the idle input the slicers saw last, from the model, for the residual
    // offset after calibration
    if (stop_after_cal) begin
      $fdisplay(file, "idle_even_mv %.3f", lanes.lane[0].model.v_even);
      $fdisplay(file, "idle_odd_mv %.3f", lanes.lane[0].model.v_odd);
    end

    // the slicers sample an aperture after their clocks, even after the
    // clock pad's rising crossing and odd after its falling crossing
    $fdisplay(file, "sample_even_ps %.3f",
              lanes.lane[0].model.line_even.delay[trained_even] + lanes.lane[0].model.slicer_even.aperture);
    $fdisplay(file, "sample_odd_ps %.3f",
              lanes.lane[0].model.line_odd.delay[trained_odd] + lanes.lane[0].model.skew_ps +
              lanes.lane[0].model.slicer_odd.aperture);
    foreach (trace[i])
      $fdisplay(file, "%s", trace[i]);
    foreach (scan[i])
      $fdisplay(file, "%s", scan[i]);
    $fclose(file);

    if (stop_after_cal ? cal_done !== 1'b1 : stop_after_train ? train_done !== 1'b1 :
        link_up !== 1'b1 || words_checked < data_words)
      $display("gait_train_lane: training did not complete in %.0f ns (step %0d, fault %0d, retries %0d)",
               limit_ns, step, fault, retries);
    else
      $display("gait_train_lane: trained in %.1f ns, codes %0d %0d, trims %0d %0d, %0d retries, %0d data errors",
               (up_time - rx_release) / 1000.0, trained_even, trained_odd, trim_even, trim_odd, retries, trained_errors);
    $finish;
  end

endmodule
