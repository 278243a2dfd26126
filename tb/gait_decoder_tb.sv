module gait_decoder_tb;

  import gait_8b10b_reference::*;
  import gait_bench_check::*;

  localparam logic [31:0] COMMA_WORD = 32'hb5b5b5bc;
  localparam logic [31:0] MARKER_WORD = 32'h7c7c7cbc;
  localparam logic [31:0] NEUTRAL_WORD = 32'hb5b5b5b5;

  logic        clk_rx;
  logic        rst_n;
  logic [39:0] word_raw;
  logic        align_enable;
  logic        aligned;
  logic [5:0]  offset;
  logic [31:0] data;
  logic [3:0]  k;
  logic [3:0]  code_error;
  logic [3:0]  disparity_error;
  logic        marker;
  logic [39:0] word_aligned;

  gait_decoder dut (
    .clk_rx(clk_rx),
    .rst_n(rst_n),
    .word_raw(word_raw),
    .align_enable(align_enable),
    .aligned(aligned),
    .offset(offset),
    .data(data),
    .k(k),
    .code_error(code_error),
    .disparity_error(disparity_error),
    .marker(marker),
    .word_aligned(word_aligned)
  );

  always #5 clk_rx = ~clk_rx;

  // expected outputs, index 2 is due now and index 1 is in word_aligned
  typedef struct packed {
    logic        check;
    logic [31:0] data;
    logic [3:0]  k;
    logic [3:0]  code_error;
    logic [3:0]  disparity_error;
    logic        marker;
    logic [39:0] code;
  } expect_t;

  expect_t     pipe [3];
  bit          positive;
  int          shift;
  logic [39:0] last_code;
  logic [39:0] no_code;
  bit          valid_symbol [1024];

  function automatic logic [9:0] line_order(input logic [9:0] printed);
    logic [9:0] symbol;
    for (int b = 0; b < 10; b++)
      symbol[b] = printed[9 - b];
    return symbol;
  endfunction

  task automatic check_due();
    expect_t due;
    expect_t next;
    due = pipe[2];
    next = pipe[1];
    if (!due.check)
      return;
    if (data !== due.data || k !== due.k || code_error !== due.code_error ||
        disparity_error !== due.disparity_error || marker !== due.marker ||
        (next.check && word_aligned !== next.code))
      fail($sformatf("offset %0d code %h: data %h k %b code_error %b disparity_error %b marker %b, expected %h %b %b %b %b",
                     shift, due.code, data, k, code_error, disparity_error, marker,
                     due.data, due.k, due.code_error, due.disparity_error, due.marker));
    else
      passed++;
  endtask

  // one line word in, delayed by shift bits
  task automatic send_code(input logic [39:0] code, input expect_t expected);
    logic [79:0] pair;
    @(negedge clk_rx);
    check_due();
    pair = {code, last_code};
    word_raw = pair[40 - shift +: 40];
    last_code = code;
    pipe[2] = pipe[1];
    pipe[1] = pipe[0];
    pipe[0] = expected;
  endtask

  task automatic send(input logic [31:0] word, input logic [3:0] control, input bit check);
    expect_t expected;
    logic [39:0] code;
    encode_word(word, control, positive, code);
    expected.check = check;
    expected.data = word;
    expected.k = control;
    expected.code_error = '0;
    expected.disparity_error = '0;
    expected.marker = word == MARKER_WORD && control == 4'b1111;
    expected.code = code;
    send_code(code, expected);
  endtask

  task automatic idle(input int words);
    expect_t expected;
    expected = '0;
    repeat (words) send_code(no_code, expected);
  endtask

  task automatic flush();
    repeat (3) send(NEUTRAL_WORD, 4'b0000, 1);
  endtask

  task automatic restart(input int new_shift);
    expect_t expected;
    expected = '0;
    @(negedge clk_rx);
    rst_n = 0;
    align_enable = 0;
    shift = new_shift;
    positive = 0;
    last_code = no_code;
    word_raw = no_code;
    for (int n = 0; n < 3; n++)
      pipe[n] = expected;
    @(negedge clk_rx);
    rst_n = 1;
  endtask

  // commas until lock, then expect every word
  task automatic align_on_commas();
    align_enable = 1;
    repeat (8) send(COMMA_WORD, 4'b0001, 0);
    fail_if(aligned !== 1'b1 || offset !== 6'(shift),
            $sformatf("offset %0d: aligned %b at offset %0d after 8 commas", shift, aligned, offset));
    repeat (3) send(COMMA_WORD, 4'b0001, 1);
  endtask

  task automatic set_disparity(input bit wanted);
    if (positive != wanted)
      send(32'h23232303, 4'b0000, 1);
  endtask

  // byte 1 sent in the form of the other disparity
  task automatic send_wrong_form(input logic [7:0] value, input bit control);
    expect_t expected;
    logic [39:0] code;
    logic [9:0]  symbol;
    logic [9:0]  right;
    bit          trial;

    trial = positive;
    encode_byte(value, control, trial, right);
    code[9:0] = line_order(10'b1010101010);
    positive = !positive;
    encode_byte(value, control, positive, symbol);
    code[19:10] = line_order(symbol);
    code[29:20] = line_order(10'b1010101010);
    code[39:30] = line_order(10'b1010101010);
    if (symbol == right)
      return;
    expected.check = 1;
    expected.data = {NEUTRAL_WORD[31:16], value, NEUTRAL_WORD[7:0]};
    expected.k = {2'b00, control, 1'b0};
    expected.code_error = '0;
    expected.disparity_error = 4'b0010;
    expected.marker = 0;
    expected.code = code;
    send_code(code, expected);
  endtask

  // raw words with a comma at a chosen bit and a quiet 1010 line elsewhere
  task automatic send_raw_comma(input int at, input bit present);
    expect_t expected;
    logic [79:0] line;
    expected = '0;
    line = {40{2'b01}};
    if (present)
      line[at +: 10] = line_order(10'b0011111010);
    @(negedge clk_rx);
    word_raw = line[39:0];
    pipe[2] = pipe[1];
    pipe[1] = pipe[0];
    pipe[0] = expected;
  endtask

  // no flag on a clean stream from the rise of aligned on
  bit watch_flags;
  int flagged_words;
  int aligned_words;

  always @(negedge clk_rx)
    if (watch_flags && aligned === 1'b1) begin
      aligned_words++;
      if (code_error !== 4'b0000 || disparity_error !== 4'b0000) begin
        flagged_words++;
        if (flagged_words <= 4)
          $display("offset %0d: code_error %b disparity_error %b while aligned", shift, code_error,
                   disparity_error);
      end
    end

  logic [7:0]  k_codes [12];
  logic [39:0] code;
  logic [9:0]  symbol;
  logic [31:0] word;
  logic [3:0]  control;
  int          marker_count;
  bit          trial;

  initial begin
    clk_rx = 0;
    rst_n = 0;
    align_enable = 0;
    random_state = 32'h1d872b41;
    watch_flags = 0;
    no_code = {20{2'b01}};
    for (int n = 0; n < 8; n++)
      k_codes[n] = {3'(n), 5'd28};
    k_codes[8] = 8'hf7;
    k_codes[9] = 8'hfb;
    k_codes[10] = 8'hfd;
    k_codes[11] = 8'hfe;

    // every symbol the encoder can send
    for (int n = 0; n < 1024; n++)
      valid_symbol[n] = 0;
    for (int value = 0; value < 256; value++)
      for (int start = 0; start < 2; start++) begin
        trial = start != 0;
        encode_byte(8'(value), 0, trial, symbol);
        valid_symbol[line_order(symbol)] = 1;
      end
    for (int n = 0; n < 12; n++)
      for (int start = 0; start < 2; start++) begin
        trial = start != 0;
        encode_byte(k_codes[n], 1, trial, symbol);
        valid_symbol[line_order(symbol)] = 1;
      end

    // every data byte and K code at both disparities in every byte
    restart(0);
    align_on_commas();
    for (int value = 0; value < 256; value++)
      for (int start = 0; start < 2; start++) begin
        set_disparity(start != 0);
        send({4{8'(value)}}, 4'b0000, 1);
      end
    for (int n = 0; n < 12; n++)
      for (int start = 0; start < 2; start++) begin
        set_disparity(start != 0);
        send({4{k_codes[n]}}, 4'b1111, 1);
      end
    flush();

    // every 10-bit pattern in byte 1 between neutral symbols
    for (int pattern = 0; pattern < 1024; pattern++) begin
      expect_t expected;
      code = {line_order(10'b1010101010), line_order(10'b1010101010), 10'(pattern),
              line_order(10'b1010101010)};
      send_code(code, '0);
      @(negedge clk_rx);
      word_raw = no_code;
      @(negedge clk_rx);
      @(negedge clk_rx);
      fail_if(code_error !== {2'b00, !valid_symbol[pattern], 1'b0},
              $sformatf("symbol %b: code_error %b, expected %b", 10'(pattern), code_error,
                        {2'b00, !valid_symbol[pattern], 1'b0}));
      last_code = no_code;
      @(negedge clk_rx);
      pipe[0] = '0;
      pipe[1] = '0;
      pipe[2] = '0;
    end

    // each symbol with its other disparity form
    restart(0);
    align_on_commas();
    for (int value = 0; value < 256; value++)
      for (int start = 0; start < 2; start++) begin
        set_disparity(start != 0);
        send_wrong_form(8'(value), 0);
        send(NEUTRAL_WORD, 4'b0000, 1);
      end
    for (int n = 0; n < 12; n++)
      for (int start = 0; start < 2; start++) begin
        set_disparity(start != 0);
        send_wrong_form(k_codes[n], 1);
        send(NEUTRAL_WORD, 4'b0000, 1);
      end
    flush();

    // every bit offset, with the marker and random data
    for (int s = 0; s < 40; s++) begin
      restart(s);
      flagged_words = 0;
      aligned_words = 0;
      watch_flags = 1;
      idle(3);
      align_on_commas();
      send(MARKER_WORD, 4'b1111, 1);
      send(32'h7c7c7cbc, 4'b0111, 1);
      send(32'hb57c7cbc, 4'b0111, 1);
      for (int n = 0; n < 40; n++) begin
        for (int i = 0; i < 4; i++) begin
          if (next_random() % 8 == 0) begin
            word[8*i +: 8] = k_codes[next_random() % 12];
            control[i] = 1;
          end else begin
            word[8*i +: 8] = 8'(next_random());
            control[i] = 0;
          end
        end
        send(word, control, 1);
      end
      flush();
      watch_flags = 0;
      fail_if(flagged_words != 0 || aligned_words < 45,
              $sformatf("offset %0d: %0d of %0d words with a flag from the rise of aligned on", s,
                        flagged_words, aligned_words));
    end

    // no lock while align_enable is low
    restart(0);
    repeat (10) send(COMMA_WORD, 4'b0001, 0);
    fail_if(aligned !== 1'b0, "locked with align_enable low");

    // commas that move between two offsets never lock
    restart(0);
    align_enable = 1;
    for (int n = 0; n < 20; n++)
      send_raw_comma(n % 2 != 0 ? 3 : 17, 1);
    fail_if(aligned !== 1'b0, "locked on commas at two offsets");

    // three commas and a gap do not lock, four in a row do; aligned follows
    // the lock by two words
    for (int n = 0; n < 3; n++)
      send_raw_comma(11, 1);
    repeat (4) send_raw_comma(11, 0);
    fail_if(aligned !== 1'b0, "locked after three commas");
    for (int n = 0; n < 4; n++)
      send_raw_comma(11, 1);
    send_raw_comma(11, 0);
    repeat (3) @(negedge clk_rx);
    fail_if(aligned !== 1'b1 || offset !== 6'd11,
            $sformatf("aligned %b offset %0d after four commas at 11", aligned, offset));

    // the lock holds when the comma moves, until align_enable rises again
    for (int n = 0; n < 8; n++)
      send_raw_comma(25, 1);
    fail_if(aligned !== 1'b1 || offset !== 6'd11, $sformatf("offset moved to %0d while locked", offset));
    align_enable = 0;
    send_raw_comma(25, 1);
    align_enable = 1;
    for (int n = 0; n < 8; n++)
      send_raw_comma(25, 1);
    fail_if(aligned !== 1'b1 || offset !== 6'd25,
            $sformatf("aligned %b offset %0d after a new search at 25", aligned, offset));

    report("decoder");
  end

endmodule
