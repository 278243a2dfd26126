module gait_encoder_tb;

  import gait_8b10b_reference::*;
  import gait_bench_prbs7::*;
  import gait_bench_check::*;

  localparam logic [31:0] RESET_WORD = 32'hb5b5b5b5;
  localparam logic [31:0] FLIP_WORD = 32'h23232303;
  localparam int RANDOM_WORDS = 20000;
  localparam int PRBS_WORDS = 1270;

  logic        clk;
  logic        rst_n;
  logic [31:0] data;
  logic [3:0]  k;
  logic [39:0] code;
  logic [3:0]  k_invalid;

  gait_encoder dut (
    .clk(clk),
    .rst_n(rst_n),
    .data(data),
    .k(k),
    .code(code),
    .k_invalid(k_invalid)
  );

  always #5 clk = ~clk;

  // words in flight, index 1 is due at the output
  logic [39:0] expected_code [2];
  logic [3:0]  expected_invalid [2];
  logic [35:0] expected_source [2];
  bit          reference_positive;

  // line state
  int   line_sum;
  int   run_length;
  logic last_bit;
  int   last_disparity;

  bit covered [4096];
  int owner [1024];

  logic [7:0] k_codes [12];
  logic [6:0] prbs_state;

  // a sequence of legal symbols never leaves these bounds
  function automatic bit line_check(input logic [39:0] word);
    bit ok;
    ok = 1;
    for (int i = 0; i < 4; i++) begin
      int disparity;
      disparity = 2 * ones(word[10*i +: 10]) - 10;
      if (disparity != 0 && disparity != 2 && disparity != -2) begin
        fail($sformatf("symbol %b has disparity %0d", word[10*i +: 10], disparity));
        ok = 0;
      end else if (disparity != 0) begin
        if (disparity == last_disparity) begin
          fail($sformatf("symbol %b repeats disparity %0d", word[10*i +: 10], disparity));
          ok = 0;
        end
        last_disparity = disparity;
      end

      for (int b = 0; b < 10; b++) begin
        logic bit_value;
        bit_value = word[10*i + b];
        line_sum += bit_value ? 1 : -1;
        run_length = bit_value === last_bit ? run_length + 1 : 1;
        last_bit = bit_value;
        if (line_sum > 3 || line_sum < -3) begin
          fail($sformatf("running sum %0d inside symbol %b", line_sum, word[10*i +: 10]));
          ok = 0;
        end
        if (run_length > 5) begin
          fail($sformatf("run of %0d equal bits in symbol %b", run_length, word[10*i +: 10]));
          ok = 0;
        end
      end

      if (line_sum != 1 && line_sum != -1) begin
        fail($sformatf("running sum %0d after symbol %b", line_sum, word[10*i +: 10]));
        ok = 0;
      end
    end
    return ok;
  endfunction

  // every symbol must belong to one byte and one kind only
  function automatic bit decode_check(input logic [39:0] word, input logic [35:0] source);
    bit ok;
    ok = 1;
    for (int i = 0; i < 4; i++) begin
      int symbol;
      int key;
      symbol = int'(word[10*i +: 10]);
      key = int'({source[32 + i], source[8*i +: 8]});
      if (owner[symbol] < 0)
        owner[symbol] = key;
      else if (owner[symbol] != key) begin
        fail($sformatf("symbol %b encodes both %h and %h", word[10*i +: 10], owner[symbol], key));
        ok = 0;
      end
    end
    return ok;
  endfunction

  task automatic check_output();
    bit ok;
    ok = 1;
    if (code !== expected_code[1]) begin
      fail($sformatf("code %h, expected %h", code, expected_code[1]));
      ok = 0;
    end
    if (k_invalid !== expected_invalid[1]) begin
      fail($sformatf("k_invalid %b, expected %b", k_invalid, expected_invalid[1]));
      ok = 0;
    end
    if (!line_check(code))
      ok = 0;
    if (!decode_check(code, expected_source[1]))
      ok = 0;
    if (ok)
      passed++;
  endtask

  task automatic step(input logic [31:0] word, input logic [3:0] control);
    logic [39:0] expected;
    logic [9:0]  symbol;
    logic [3:0]  invalid;
    logic [3:0]  kind;

    @(negedge clk);
    check_output();

    for (int i = 0; i < 4; i++) begin
      logic [7:0] value;
      value = word[8*i +: 8];
      invalid[i] = control[i] && !valid_k(value);
      kind[i] = control[i] && !invalid[i];
      covered[{kind[i], value, reference_positive, 2'(i)}] = 1;
      encode_byte(value, control[i], reference_positive, symbol);
      for (int b = 0; b < 10; b++)
        expected[10*i + b] = symbol[9 - b];
    end

    expected_code[1] = expected_code[0];
    expected_invalid[1] = expected_invalid[0];
    expected_source[1] = expected_source[0];
    expected_code[0] = expected;
    expected_invalid[0] = invalid;
    expected_source[0] = {kind, word};
    data = word;
    k = control;
  endtask

  // the line leaves reset on D.21.5, neutral, with the disparity negative
  task automatic reset_encoder();
    logic [39:0] reset_code;
    bit          positive;

    positive = 0;
    encode_word(RESET_WORD, 4'b0, positive, reset_code);

    @(negedge clk);
    rst_n = 0;
    data = RESET_WORD;
    k = 4'b0;
    repeat (3) @(negedge clk);
    fail_if(code !== reset_code || k_invalid !== 4'b0,
            $sformatf("code %h k_invalid %b in reset, expected %h 0000", code, k_invalid, reset_code));

    for (int n = 0; n < 2; n++) begin
      expected_code[n] = reset_code;
      expected_invalid[n] = 4'b0;
      expected_source[n] = {4'b0, RESET_WORD};
    end
    reference_positive = 0;
    line_sum = -1;
    run_length = 0;
    last_bit = 1'bx;
    last_disparity = -2;
    rst_n = 1;
  endtask

  task automatic set_disparity(input bit positive);
    if (reference_positive != positive)
      step(FLIP_WORD, 4'b0);
  endtask

  task automatic flush();
    repeat (2) step(RESET_WORD, 4'b0);
  endtask

  int missing;
  int random_byte;
  logic [31:0] word;
  logic [3:0]  control;

  initial begin
    clk = 0;
    rst_n = 1;
    data = '0;
    k = '0;
    random_state = 32'h2545f491;
    prbs_state = 7'h7f;
    for (int n = 0; n < 4096; n++)
      covered[n] = 0;
    for (int n = 0; n < 1024; n++)
      owner[n] = -1;
    for (int n = 0; n < 8; n++)
      k_codes[n] = {3'(n), 5'd28};
    k_codes[8] = 8'hf7;
    k_codes[9] = 8'hfb;
    k_codes[10] = 8'hfd;
    k_codes[11] = 8'hfe;

    reset_encoder();

    // every data byte and K code at both disparities in every position
    for (int value = 0; value < 256; value++)
      for (int positive = 0; positive < 2; positive++) begin
        set_disparity(positive != 0);
        step({4{8'(value)}}, 4'b0000);
      end
    for (int n = 0; n < 12; n++)
      for (int positive = 0; positive < 2; positive++) begin
        set_disparity(positive != 0);
        step({4{k_codes[n]}}, 4'b1111);
      end

    // K flagged on bytes that have no K code
    for (int value = 0; value < 256; value++)
      if (!valid_k(8'(value)))
        step({4{8'(value)}}, 4'(value));

    // reset from positive disparity
    set_disparity(1);
    reset_encoder();
    repeat (4) step({4{8'hbc}}, 4'b1111);

    // long random run, with K codes and some invalid ones
    for (int n = 0; n < RANDOM_WORDS; n++) begin
      for (int i = 0; i < 4; i++) begin
        random_byte = int'(next_random() & 32'hff);
        case (next_random() % 32)
          0, 1, 2, 3: begin
            word[8*i +: 8] = k_codes[next_random() % 12];
            control[i] = 1;
          end
          4: begin
            word[8*i +: 8] = 8'(random_byte);
            control[i] = 1;
          end
          default: begin
            word[8*i +: 8] = 8'(random_byte);
            control[i] = 0;
          end
        endcase
      end
      step(word, control);
    end

    // PRBS7 data, bits packed lsb first
    reset_encoder();
    for (int n = 0; n < PRBS_WORDS; n++) begin
      prbs7_word(prbs_state, word);
      step(word, 4'b0);
    end
    flush();

    missing = 0;
    for (int kind = 0; kind < 2; kind++)
      for (int value = 0; value < 256; value++)
        if (kind == 0 || valid_k(8'(value)))
          for (int n = 0; n < 8; n++)
            if (!covered[{1'(kind), 8'(value), 3'(n)}])
              missing++;
    fail_if(missing != 0, $sformatf("%0d byte, disparity and position cases never encoded", missing));

    report("encoder");
  end

endmodule
