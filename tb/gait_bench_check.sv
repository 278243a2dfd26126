// pass and fail counts of a testbench, its closing line and a xorshift source
package gait_bench_check;

  localparam int MESSAGE_LIMIT = 20;

  int passed = 0;
  int failed = 0;
  logic [31:0] random_state = 32'd0;

  function automatic void fail(input string message);
    failed++;
    if (failed <= MESSAGE_LIMIT)
      $display("FAIL: %s", message);
  endfunction

  // a condition that is unknown passes, as in an if statement
  function automatic void fail_if(input bit failing, input string message);
    if (failing)
      fail(message);
    else
      passed++;
  endfunction

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // the tests read this closing line
  task automatic report(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "%s bench failed", name);
    $finish(0);
  endtask

endpackage
