package gait_bench_prbs7;

  // x^7 + x^6 + 1, one bit a step; the first bit of the word lands in bit 0
  task automatic prbs7_word(inout logic [6:0] state, output logic [31:0] word);
    logic next;
    for (int n = 0; n < 32; n++) begin
      next = state[6] ^ state[5];
      word[n] = next;
      state = {state[5:0], next};
    end
  endtask

endpackage
