module gait_prbs_tb;

  import gait_bench_check::*;

  localparam int BITS = 40 * 500;
  localparam int WORDS = 300;

  logic        clk;
  logic        rst_n;
  logic        restart;
  logic [39:0] pattern;
  logic [39:0] pattern_zero;
  logic        check_restart;
  logic [39:0] word_raw;
  logic [4:0]  even_errors;
  logic [4:0]  odd_errors;
  logic        locked;
  logic        transition;

  gait_prbs dut (
    .clk(clk),
    .rst_n(rst_n),
    .restart(restart),
    .pattern(pattern),
    .clk_rx(clk),
    .rst_rx_n(rst_n),
    .check_restart(check_restart),
    .word_raw(word_raw),
    .even_errors(even_errors),
    .odd_errors(odd_errors),
    .locked(locked),
    .transition(transition)
  );

  // a zero seed must still give PRBS7
  gait_prbs #(.SEED(7'd0)) zero_seed (
    .clk(clk),
    .rst_n(rst_n),
    .restart(restart),
    .pattern(pattern_zero),
    .clk_rx(clk),
    .rst_rx_n(rst_n),
    .check_restart(1'b0),
    .word_raw(40'd0),
    .even_errors(),
    .odd_errors(),
    .locked(),
    .transition()
  );

  always #5 clk = ~clk;

  int missed;

  // full-rate PRBS7 from the all-ones state, bit 0 first
  bit truth [BITS];

  typedef struct packed {
    logic       check;
    logic [4:0] even;
    logic [4:0] odd;
    logic       transition;
  } expect_t;

  expect_t pipe [2];
  int      words_locked;
  int      words_unlocked;
  int      odd_total;

  task automatic check_due(input string name);
    expect_t due;
    due = pipe[1];
    if (!due.check)
      return;
    if (locked !== 1'b1) begin
      words_unlocked++;
      return;
    end
    words_locked++;
    odd_total += int'(odd_errors);
    fail_if(even_errors !== due.even || odd_errors !== due.odd || transition !== due.transition,
            $sformatf("%s: even %0d odd %0d transition %b, expected %0d %0d %b", name,
                      even_errors, odd_errors, transition, due.even, due.odd, due.transition));
  endtask

  task automatic send(input logic [39:0] word, input expect_t expected, input string name);
    @(negedge clk);
    check_due(name);
    word_raw = word;
    pipe[1] = pipe[0];
    pipe[0] = expected;
  endtask

  task automatic clear();
    @(negedge clk);
    check_restart = 1;
    word_raw = '0;
    pipe[0] = '0;
    pipe[1] = '0;
    @(negedge clk);
    check_restart = 0;
    words_locked = 0;
    words_unlocked = 0;
    odd_total = 0;
  endtask

  // even bit m is truth[first + 2m], odd bit m is truth[first + 2m + odd_shift];
  // the checker must expect truth[first + 2m + 1] for the odd bits
  task automatic stream(input string name, input int first, input int odd_shift, input int words,
                        input int flip_even, input int flip_odd);
    for (int n = 0; n < words; n++) begin
      logic [39:0] word;
      logic [19:0] even;
      expect_t     expected;
      int          even_wrong;
      int          odd_wrong;
      even_wrong = 0;
      odd_wrong = 0;
      for (int j = 0; j < 20; j++) begin
        int at;
        at = first + 40 * n + 2 * j;
        word[2*j] = truth[at];
        word[2*j + 1] = truth[at + odd_shift];
        // flips on word 40 onwards, the lowest bits of each half
        if (n >= 40 && j < flip_even)
          word[2*j] = !word[2*j];
        if (n >= 40 && j < flip_odd)
          word[2*j + 1] = !word[2*j + 1];
        even[j] = word[2*j];
        if (word[2*j] != truth[at])
          even_wrong++;
        if (word[2*j + 1] != truth[at + 1])
          odd_wrong++;
      end
      expected.check = 1;
      expected.even = 5'(even_wrong);
      expected.odd = 5'(odd_wrong);
      expected.transition = |even && !(&even);
      send(word, expected, name);
    end
    send('0, '0, name);
    send('0, '0, name);
  endtask

  task automatic constant(input string name, input logic [39:0] word, input int words);
    int seen_lock;
    int seen_transition;
    seen_lock = 0;
    seen_transition = 0;
    for (int n = 0; n < words; n++) begin
      send(word, '0, name);
      if (locked === 1'b1)
        seen_lock++;
      if (transition === 1'b1)
        seen_transition++;
    end
    fail_if(seen_lock != 0 || seen_transition != 0,
            $sformatf("%s: locked on %0d words, transition on %0d", name, seen_lock, seen_transition));
  endtask

  task automatic expect_locked(input string name, input int least);
    fail_if(words_unlocked > 2 || words_locked < least,
            $sformatf("%s: %0d words locked, %0d not", name, words_locked, words_unlocked));
  endtask

  logic [6:0]  state;
  logic [39:0] expected_pattern;

  initial begin
    clk = 0;
    rst_n = 0;
    restart = 0;
    check_restart = 0;
    word_raw = '0;
    missed = 0;
    pipe[0] = '0;
    pipe[1] = '0;

    state = 7'h7f;
    for (int n = 0; n < BITS; n++) begin
      truth[n] = state[6] ^ state[5];
      state = {state[5:0], truth[n]};
    end

    repeat (2) @(negedge clk);
    rst_n = 1;

    // generator against the full-rate sequence, then again after a restart
    for (int n = 0; n < WORDS + 3; n++) begin
      int word_index;
      word_index = n < WORDS ? n : n - WORDS;
      if (n == WORDS) begin
        restart = 1;
        @(negedge clk);
        restart = 0;
      end
      for (int b = 0; b < 40; b++)
        expected_pattern[b] = truth[40 * word_index + b];
      fail_if(pattern !== expected_pattern || pattern_zero !== expected_pattern,
              $sformatf("generator word %0d: %h and %h with the zero seed, expected %h", n,
                        pattern, pattern_zero, expected_pattern));
      @(negedge clk);
    end

    // the right odd bit at every bit offset of the line
    for (int s = 0; s < 40; s++) begin
      clear();
      stream($sformatf("offset %0d", s), s, 1, 60, 0, 0);
      expect_locked($sformatf("offset %0d", s), 55);
      fail_if(odd_total != 0, $sformatf("offset %0d: %0d odd errors", s, odd_total));
    end

    // odd slicer on another bit: at the even instant, one and two UI late, one UI early
    for (int shift = -1; shift <= 3; shift++) begin
      if (shift == 1)
        continue;
      for (int s = 0; s < 2; s++) begin
        clear();
        stream($sformatf("odd shift %0d offset %0d", shift, s), 8 + s, shift, 60, 0, 0);
        expect_locked($sformatf("odd shift %0d offset %0d", shift, s), 55);
        // about half the odd bits must fail
        fail_if(odd_total < 5 * words_locked,
                $sformatf("odd shift %0d offset %0d: only %0d odd errors in %0d words", shift, s,
                          odd_total, words_locked));
      end
    end

    // counted errors, even and odd apart
    for (int flips = 1; flips <= 20; flips += 3) begin
      clear();
      stream($sformatf("%0d even flips", flips), 3, 1, 60, flips, 0);
      expect_locked($sformatf("%0d even flips", flips), 55);
      clear();
      stream($sformatf("%0d odd flips", flips), 6, 1, 60, 0, flips);
      expect_locked($sformatf("%0d odd flips", flips), 55);
    end

    // no lock on a quiet or constant line
    clear();
    constant("all zeros", '0, 60);
    clear();
    constant("all ones", '1, 60);
    clear();
    constant("1010 line", {20{2'b01}}, 60);
    clear();
    constant("0101 line", {20{2'b10}}, 60);

    // zeros first: no seed from the zero state, then a lock once PRBS7 arrives
    clear();
    constant("zeros before PRBS7", '0, 10);
    stream("PRBS7 after zeros", 17, 1, 40, 0, 0);
    expect_locked("PRBS7 after zeros", 35);

    // check_restart drops the lock
    @(negedge clk);
    check_restart = 1;
    @(negedge clk);
    check_restart = 0;
    @(negedge clk);
    fail_if(locked !== 1'b0, "locked after check_restart");

    report("prbs");
  end

endmodule
