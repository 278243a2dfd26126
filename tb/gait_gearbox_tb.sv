module gait_gearbox_tb;

  import gait_8b10b_reference::*;
  import gait_bench_check::*;

  localparam logic [31:0] COMMA_WORD = 32'hb5b5b5bc;
  localparam logic [31:0] MARKER_WORD = 32'h7c7c7cbc;
  localparam int COMMAS = 30;
  localparam int DATA_WORDS = 60;
  localparam int WORDS = COMMAS + 1 + DATA_WORDS + 10;
  localparam int LINE_BITS = 8192;
  localparam int LINE_DELAY = 128;
  localparam int RECEIVED = 200;

  logic        clk;
  logic        ck2t;
  logic        ck2r;
  logic        rst_n;
  logic [31:0] data;
  logic [3:0]  k;
  logic [39:0] code;
  logic [3:0]  k_invalid;
  logic [7:0]  tx_d;
  logic [3:0]  rx_e;
  logic [3:0]  rx_o;
  logic        clk_rx;
  logic        rst_rx_n;
  logic [39:0] word_raw;
  logic        valid;
  logic        aligned;
  logic [5:0]  offset;
  logic [31:0] rx_data;
  logic [3:0]  rx_k;
  logic [3:0]  code_error;
  logic [3:0]  disparity_error;
  logic        marker;
  logic [39:0] word_aligned;
  logic        raw_mode;
  logic [39:0] pattern;
  logic [39:0] tx_word;
  logic [4:0]  even_errors;
  logic [4:0]  odd_errors;
  logic        locked;
  logic        transition;

  gait_encoder encoder (
    .clk(clk),
    .rst_n(rst_n),
    .data(data),
    .k(k),
    .code(code),
    .k_invalid(k_invalid)
  );

  // raw PRBS7 from the generator, checked after the receive gearbox
  gait_prbs prbs (
    .clk(clk),
    .rst_n(rst_n),
    .restart(1'b0),
    .pattern(pattern),
    .clk_rx(clk_rx),
    .rst_rx_n(rst_rx_n),
    .check_restart(1'b0),
    .word_raw(word_raw),
    .even_errors(even_errors),
    .odd_errors(odd_errors),
    .locked(locked),
    .transition(transition)
  );

  assign tx_word = raw_mode ? pattern : code;

  gait_tx_gearbox tx_gearbox (
    .clk(clk),
    .rst_n(rst_n),
    .word(tx_word),
    .ck2(ck2t),
    .d(tx_d)
  );

  gait_rx_gearbox rx_gearbox (
    .ck2(ck2r),
    .rst_n(rst_n),
    .e(rx_e),
    .o(rx_o),
    .clk_rx(clk_rx),
    .rst_rx_n(rst_rx_n),
    .word(word_raw),
    .valid(valid)
  );

  gait_decoder decoder (
    .clk_rx(clk_rx),
    .rst_n(rst_rx_n),
    .word_raw(word_raw),
    .align_enable(valid),
    .aligned(aligned),
    .offset(offset),
    .data(rx_data),
    .k(rx_k),
    .code_error(code_error),
    .disparity_error(disparity_error),
    .marker(marker),
    .word_aligned(word_aligned)
  );

  // clocks in ps; each shift is taken once, so the phases change only between runs
  int clk_shift;
  int ck2r_shift;

  initial begin
    ck2t = 0;
    forever #250 ck2t = ~ck2t;
  end

  initial begin
    clk = 0;
    forever begin
      #1250;
      repeat (clk_shift) #1;
      clk_shift = 0;
      clk = ~clk;
    end
  end

  initial begin
    ck2r = 0;
    forever begin
      #250;
      repeat (ck2r_shift) #1;
      ck2r_shift = 0;
      ck2r = ~ck2r;
    end
  end

  // serial line: written a tx_d a ck2t cycle, read a pair of nibbles a ck2r cycle
  bit   line [LINE_BITS];
  bit   running;
  int   tx_cycle;
  int   rx_cycle;
  int   line_extra;
  int   flip_at;
  int   odd_shift;

  always @(negedge ck2t)
    if (running) begin
      for (int i = 0; i < 8; i++)
        line[(8*tx_cycle + i) % LINE_BITS] = tx_d[i];
      tx_cycle++;
    end

  always @(posedge ck2r) begin
    #20;
    if (running) begin
      for (int i = 0; i < 4; i++) begin
        int at;
        at = 8*rx_cycle + 2*i - LINE_DELAY - line_extra;
        rx_e[i] = at >= 0 ? line[at % LINE_BITS] ^ (at == flip_at) : 1'b1;
        rx_o[i] = at + odd_shift >= 0 ? line[(at + odd_shift) % LINE_BITS] ^ (at + 1 == flip_at) : 1'b0;
      end
      rx_cycle++;
    end
  end

  // the 2 GHz side must load the word register well inside its word
  longint clk_rise;
  int     load_bad;

  always @(posedge clk)
    clk_rise = $time;

  always @(posedge ck2t)
    if (running && tx_gearbox.load && ($time - clk_rise < 1000 || $time - clk_rise > 1500)) begin
      load_bad++;
      if (load_bad <= 3)
        $display("load %0d ps after the word clock", $time - clk_rise);
    end

  // checker results, from word 20 on
  int raw_words;
  int raw_locked;
  int raw_even;
  int raw_odd;

  always @(posedge clk_rx) begin
    #100;
    if (running && raw_mode) begin
      raw_words++;
      if (raw_words > 20 && locked === 1'b1) begin
        raw_locked++;
        raw_even += int'(even_errors);
        raw_odd += int'(odd_errors);
      end
    end
  end

  // words sent and received
  logic [35:0] sent [WORDS];
  logic [35:0] received_word [RECEIVED];
  logic [9:0]  received_flags [RECEIVED];
  int          received_count;
  longint      clk_rx_last;
  int          clk_rx_bad;

  always @(posedge clk_rx) begin
    if (running && clk_rx_last >= 0 && $time - clk_rx_last != 2500)
      clk_rx_bad++;
    clk_rx_last = $time;
    #100;
    if (running && received_count < RECEIVED) begin
      received_word[received_count] = {rx_k, rx_data};
      received_flags[received_count] = {aligned, marker, code_error, disparity_error};
      received_count++;
    end
  end

  bit          offset_seen [40];

  task automatic make_words();
    logic [7:0] value;
    for (int n = 0; n < COMMAS; n++)
      sent[n] = {4'b0001, COMMA_WORD};
    sent[COMMAS] = {4'b1111, MARKER_WORD};
    for (int n = COMMAS + 1; n < COMMAS + 1 + DATA_WORDS; n++)
      for (int i = 0; i < 4; i++) begin
        if (next_random() % 8 == 0) begin
          value = {3'(next_random()), 5'd28};
          if (value == 8'hfc || value == 8'h7c)
            value = 8'hbc;
          sent[n][32 + i] = 1'b1;
        end else begin
          value = 8'(next_random());
          sent[n][32 + i] = 1'b0;
        end
        sent[n][8*i +: 8] = value;
      end
    for (int n = COMMAS + 1 + DATA_WORDS; n < WORDS; n++)
      sent[n] = {4'b0001, COMMA_WORD};
  endtask

  // one reset and schedule; returns the offset the decoder took
  task automatic run(input int extra, input int clk_phase, input int ck2r_phase, input int flip,
                     input int release_delay, output int found_offset, output int errors_seen);
    int marker_at;
    int markers;

    rst_n = 0;
    running = 0;
    data = COMMA_WORD;
    k = 4'b0001;
    clk_shift = clk_phase;
    ck2r_shift = ck2r_phase;
    line_extra = extra;
    repeat (4) @(posedge clk);
    for (int n = 0; n < LINE_BITS; n++)
      line[n] = n % 2 == 0;
    tx_cycle = 0;
    rx_cycle = 0;
    received_count = 0;
    clk_rx_last = -1;
    make_words();

    @(negedge clk);
    repeat (release_delay) #1;
    rst_n = 1;
    running = 1;
    flip_at = flip;
    @(negedge clk);
    for (int n = 0; n < WORDS; n++) begin
      data = sent[n][31:0];
      k = sent[n][35:32];
      @(negedge clk);
    end
    data = COMMA_WORD;
    k = 4'b0001;
    repeat (40) @(negedge clk);

    markers = 0;
    marker_at = -1;
    for (int n = 0; n < received_count; n++)
      if (received_flags[n][8]) begin
        markers++;
        marker_at = n;
      end
    found_offset = int'(offset);
    errors_seen = 0;

    if (markers != 1) begin
      fail($sformatf("extra %0d phases %0d %0d: %0d markers", extra, clk_phase, ck2r_phase, markers));
      return;
    end
    passed++;

    // the commas before the marker and every word after it
    for (int n = marker_at - 8; n < marker_at + DATA_WORDS + 5; n++) begin
      int source;
      source = COMMAS + n - marker_at;
      if (!received_flags[n][9])
        fail($sformatf("extra %0d: not aligned at word %0d", extra, n));
      if (received_flags[n][7:0] != 0)
        errors_seen++;
      if (flip < 0) begin
        fail_if(received_word[n] !== sent[source] || received_flags[n][7:0] != 0,
                $sformatf("extra %0d phases %0d %0d word %0d: %h flags %b, sent %h",
                          extra, clk_phase, ck2r_phase, source, received_word[n],
                          received_flags[n], sent[source]));
      end
    end
  endtask

  // raw PRBS7 over the line with the odd slicer on a chosen bit (1 is the right one)
  task automatic run_prbs(input int extra, input int shift);
    rst_n = 0;
    running = 0;
    raw_mode = 1;
    line_extra = extra;
    odd_shift = shift;
    flip_at = -1;
    repeat (4) @(posedge clk);
    for (int n = 0; n < LINE_BITS; n++)
      line[n] = n % 2 == 0;
    tx_cycle = 0;
    rx_cycle = 0;
    clk_rx_last = -1;
    raw_words = 0;
    raw_locked = 0;
    raw_even = 0;
    raw_odd = 0;
    @(negedge clk);
    rst_n = 1;
    running = 1;
    repeat (100) @(negedge clk);
    running = 0;

    fail_if(raw_locked < 70 || raw_even != 0,
            $sformatf("raw PRBS7, extra %0d, odd bit %0d: %0d words locked, %0d even errors", extra, shift,
                      raw_locked, raw_even));
    if (shift == 1 && raw_odd != 0)
      fail($sformatf("raw PRBS7, extra %0d: %0d odd errors", extra, raw_odd));
    else if (shift != 1 && raw_odd < 5 * raw_locked)
      fail($sformatf("raw PRBS7, extra %0d, odd bit %0d: only %0d odd errors in %0d words", extra, shift,
                     raw_odd, raw_locked));
    else
      passed++;
    raw_mode = 0;
  endtask

  int found;
  int errors;
  int missing;
  int flip_line;

  initial begin
    running = 0;
    rst_n = 0;
    rx_e = '0;
    rx_o = '1;
    flip_at = -1;
    clk_shift = 0;
    ck2r_shift = 0;
    clk_rx_bad = 0;
    load_bad = 0;
    raw_mode = 0;
    odd_shift = 1;
    random_state = 32'h6a09e667;
    for (int s = 0; s < 40; s++)
      offset_seen[s] = 0;

    // every bit offset of the line against the receive words
    for (int extra = 0; extra < 40; extra++) begin
      run(extra, 0, 0, -1, 0, found, errors);
      offset_seen[found] = 1;
    end
    missing = 0;
    for (int s = 0; s < 40; s++)
      if (!offset_seen[s])
        missing++;
    fail_if(missing != 0, $sformatf("%0d of 40 offsets never taken", missing));

    // phases of the word clock against ck2t and of ck2r, and the reset released anywhere in a word
    for (int n = 1; n < 24; n++)
      run(n * 7, (n * 613) % 2500, (n * 97) % 500, -1, (n * 311) % 2500, found, errors);

    // a bit flipped on the line shows as an error
    for (int n = 0; n < 6; n++) begin
      flip_line = LINE_DELAY + 40 * (COMMAS + 12 + 4 * n) + 13 * n;
      run(n, 0, 0, flip_line, 0, found, errors);
      fail_if(errors == 0, $sformatf("bit %0d flipped on the line, no error flag", flip_line));
    end

    // raw PRBS7 at every bit offset; the odd slicer a UI late or on the even bit must fail
    for (int extra = 0; extra < 40; extra++)
      run_prbs(extra, 1);
    for (int extra = 0; extra < 4; extra++) begin
      run_prbs(extra, 2);
      run_prbs(extra, 0);
    end
    odd_shift = 1;

    fail_if(load_bad != 0, $sformatf("%0d word loads outside 1000 to 1500 ps after the word clock", load_bad));

    fail_if(clk_rx_bad != 0, $sformatf("%0d clk_rx periods not five ck2r cycles", clk_rx_bad));

    report("gearbox");
  end

endmodule
