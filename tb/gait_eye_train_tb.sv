module gait_eye_train_tb;

  import gait_bench_check::*;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start_coarse, start_fine;
  logic [4:0]  even_errors, odd_errors;
  logic [3:0]  violations;
  logic [6:0]  code_even, code_odd;
  logic        check_restart, busy, done, fail;
  logic [6:0]  window_even_low, window_even_high, window_odd_low, window_odd_high;
  logic [6:0]  fine_even_low, fine_even_high, fine_odd_low, fine_odd_high;
  logic        trace_valid;
  logic [2:0]  trace_kind;
  logic        trace_line;
  logic [6:0]  trace_code_even, trace_code_odd;
  logic [15:0] trace_even_errors, trace_odd_errors, trace_violations;

  gait_eye_train dut (
    .clk(clk), .rst_n(rst_n), .stop(1'b0), .start_coarse(start_coarse), .start_fine(start_fine),
    .settle_words(8'd3), .dwell_words(8'd8), .confirm_words(8'd32), .odd_offset(8'sd0),
    .even_errors(even_errors), .odd_errors(odd_errors), .locked(1'b1), .transition(1'b1),
    .violations(violations), .aligned(1'b1),
    .force_even(1'b0), .force_odd(1'b0), .force_code_even(7'd0), .force_code_odd(7'd0),
    .code_even(code_even), .code_odd(code_odd), .check_restart(check_restart),
    .busy(busy), .done(done), .fail(fail),
    .window_even_low(window_even_low), .window_even_high(window_even_high),
    .window_odd_low(window_odd_low), .window_odd_high(window_odd_high),
    .fine_even_low(fine_even_low), .fine_even_high(fine_even_high),
    .fine_odd_low(fine_odd_low), .fine_odd_high(fine_odd_high),
    .trace_valid(trace_valid), .trace_kind(trace_kind), .trace_line(trace_line),
    .trace_code_even(trace_code_even), .trace_code_odd(trace_code_odd),
    .trace_even_errors(trace_even_errors), .trace_odd_errors(trace_odd_errors),
    .trace_violations(trace_violations)
  );

  always #5 clk = ~clk;

  // each line passes PRBS7 inside its window; in the fine pass an 8-word
  // dwell fails from walk_up and walk_down outwards, and a 32-word dwell
  // from long_up and long_down outwards
  int window_low, window_high;
  int walk_up [2], walk_down [2], long_up [2], long_down [2];

  function automatic logic outside(input int code, input int up, input int down);
    return code >= up || code <= down;
  endfunction

  function automatic logic violating(input int line, input int code);
    return dut.long_dwell ? outside(code, long_up[line], long_down[line])
                          : outside(code, walk_up[line], walk_down[line]);
  endfunction

  assign even_errors = int'(code_even) >= window_low && int'(code_even) <= window_high ? 5'd0 : 5'd3;
  assign odd_errors = int'(code_odd) >= window_low && int'(code_odd) <= window_high ? 5'd0 : 5'd3;

  // judged on every falling edge, since a function's inner reads do not
  // wake a continuous assignment in every simulator
  always @(negedge clk)
    violations <= {3'b000, violating(0, int'(code_even)) | violating(1, int'(code_odd))};

  // confirmation dwells and code steps
  string      edges [$];
  int         jumps;
  logic [6:0] last_even, last_odd;

  always @(posedge clk) begin
    if (rst_n && (code_even - last_even > 7'd1 && last_even - code_even > 7'd1 ||
                  code_odd - last_odd > 7'd1 && last_odd - code_odd > 7'd1))
      jumps++;
    last_even <= code_even;
    last_odd <= code_odd;
    if (trace_valid && trace_kind == 3'd4) begin
      if (trace_line)
        edges.push_back($sformatf("odd %0d %0d", trace_code_odd, trace_violations));
      else
        edges.push_back($sformatf("even %0d %0d", trace_code_even, trace_violations));
    end
  end

  int words;

  task automatic train(input int low, input int high);
    window_low = low;
    window_high = high;
    edges.delete();
    jumps = 0;
    rst_n = 1'b0;
    start_coarse = 1'b0;
    start_fine = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start_coarse = 1'b1;
    @(negedge clk);
    start_coarse = 1'b0;
    while (busy)
      @(negedge clk);
    fail_if(!done || window_even_low != 7'(low) || window_even_high != 7'(high) ||
            window_odd_low != 7'(low) || window_odd_high != 7'(high),
            $sformatf("coarse pass: done %0d, windows %0d to %0d and %0d to %0d, expected %0d to %0d",
                      done, window_even_low, window_even_high, window_odd_low, window_odd_high, low, high));
    start_fine = 1'b1;
    @(negedge clk);
    start_fine = 1'b0;
    words = 1;
    while (busy) begin
      @(negedge clk);
      words++;
    end
    fail_if(jumps != 0, $sformatf("window %0d to %0d: %0d code jumps", low, high, jumps));
  endtask

  task automatic expect_edges(input string name, input string expected);
    string got;
    got = "";
    foreach (edges[i])
      got = {got, i == 0 ? "" : ", ", edges[i]};
    fail_if(got != expected, $sformatf("%s: edge dwells '%s', expected '%s'", name, got, expected));
  endtask

  task automatic expect_codes(input string name, input int even, input int odd, input logic passed);
    fail_if(code_even != 7'(even) || code_odd != 7'(odd),
            $sformatf("%s: codes %0d %0d, expected %0d %0d", name, code_even, code_odd, even, odd));
    fail_if(done != passed || fail != !passed,
            $sformatf("%s: done %0d fail %0d, expected done %0d", name, done, fail, passed));
  endtask

  initial begin
    // worst case: every edge at the end of its walk and no confirmation clean
    walk_up = '{95, 95};
    walk_down = '{32, 32};
    long_up = '{91, 91};
    long_down = '{36, 36};
    train(38, 89);
    expect_edges("worst case",
                 "even 94 32, even 93 32, even 92 32, even 91 32, even 33 32, even 34 32, even 35 32, even 36 32, odd 94 32, odd 93 32, odd 92 32, odd 91 32, odd 33 32, odd 34 32, odd 35 32, odd 36 32");
    expect_codes("worst case", 63, 63, 1'b1);
    fail_if(words != 1703, $sformatf("worst case: fine pass of %0d words, expected 1703", words));
    fail_if(fine_even_high != 7'd91 || fine_odd_low != 7'd36,
            $sformatf("worst case: last tried edges %0d and %0d", fine_even_high, fine_odd_low));

    // the first clean confirmation is the edge, on each side and line apart
    walk_up = '{95, 92};
    walk_down = '{32, 35};
    long_up = '{95, 90};
    long_down = '{33, 30};
    train(38, 89);
    expect_edges("confirmed",
                 "even 94 0, even 33 32, even 34 0, odd 91 32, odd 90 32, odd 89 0, odd 36 0");
    expect_codes("confirmed", 64, 62, 1'b1);
    fail_if(fine_even_low != 7'd34 || fine_even_high != 7'd94 || fine_odd_low != 7'd36 || fine_odd_high != 7'd89,
            $sformatf("confirmed: fine edges %0d %0d %0d %0d, expected 34 94 36 89",
                      fine_even_low, fine_even_high, fine_odd_low, fine_odd_high));

    // one edge never confirmed keeps the coarse centre; no edge, no confirmation
    walk_up = '{95, 128};
    walk_down = '{32, -1};
    long_up = '{95, 128};
    long_down = '{37, -1};
    train(38, 89);
    expect_edges("one side", "even 94 0, even 33 32, even 34 32, even 35 32, even 36 32");
    expect_codes("one side", 63, 63, 1'b1);

    // confirmation stops at the centre, and the final dwell still judges
    walk_up = '{65, 128};
    walk_down = '{61, -1};
    long_up = '{63, 128};
    long_down = '{55, -1};
    train(60, 67);
    expect_edges("narrow", "even 64 32, even 63 32, even 62 0");
    expect_codes("narrow", 63, 63, 1'b0);

    report("eye_train");
  end

endmodule
