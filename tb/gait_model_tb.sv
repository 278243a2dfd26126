`timescale 1ps/1fs

// known-answer bench of gait_model_lane; the mode plusarg picks what is driven and printed
//   pulse:  one 1 in zeros (+one=CYCLE, 0 for none), every sampling instant and input printed
//   step:   zeros, then ones from the odd bit d1 of cycle +one=CYCLE on
//   toggle: alternate bits from the first word, d0 a zero
//   prbs:   PRBS7 on tx_d after +idle=CYCLES of zeros, every received word printed
module gait_model_tb;

  logic start = 1'b1;
  logic ck2t, ck2r;
  logic [7:0] tx_d = 8'h00;
  logic [6:0] code_even = 7'd64;
  logic [6:0] code_odd = 7'd64;
  logic [5:0] trim_even = 6'd0;
  logic [5:0] trim_odd = 6'd0;
  logic [3:0] rx_e, rx_o;

  string mode;
  int one = 0;
  int idle = 0;
  int cycles = 200;
  int cycle = 0;
  logic [6:0] state = 7'h7f;

  gait_model_lane lane (
    .start(start), .ck2t(ck2t), .tx_d(tx_d), .code_even(code_even), .code_odd(code_odd),
    .trim_even(trim_even), .trim_odd(trim_odd), .ck2r(ck2r), .rx_e(rx_e), .rx_o(rx_o));

  initial begin
    int value;
    if (!$value$plusargs("mode=%s", mode))
      mode = "pulse";
    void'($value$plusargs("one=%d", one));
    void'($value$plusargs("idle=%d", idle));
    void'($value$plusargs("cycles=%d", cycles));
    if ($value$plusargs("code_even=%d", value))
      code_even = value[6:0];
    if ($value$plusargs("code_odd=%d", value))
      code_odd = value[6:0];
    if ($value$plusargs("trim_even=%d", value))
      trim_even = value[5:0];
    if ($value$plusargs("trim_odd=%d", value))
      trim_odd = value[5:0];
  end

  // transmit words
  always @(posedge ck2t) begin
    logic [7:0] word;
    cycle <= cycle + 1;
    word = 8'h00;
    if (mode == "prbs" && cycle >= idle) begin
      for (int i = 0; i < 8; i++) begin
        state = {state[5:0], state[6] ^ state[5]};
        word[i] = state[0];
      end
    end else if (mode == "toggle")
      word = 8'haa;
    else if (mode == "step" && one != 0 && cycle + 1 >= one)
      word = cycle + 1 == one ? 8'hfe : 8'hff;
    else if (one != 0 && cycle + 1 == one)
      word[0] = 1'b1;
    tx_d <= word;
  end

  always @(posedge lane.ck8) begin : clock_edge
    real now;
    now = $realtime;
    $display("clock %0.4f %b", now, lane.pair);
  end

  always @(posedge lane.sample_even) begin : even
    real now;
    now = $realtime;
    #0.001;
    $display("sample even %0.4f %0.6f", now, lane.v_even);
  end

  always @(posedge lane.sample_odd) begin : odd
    real now;
    now = $realtime;
    #0.001;
    $display("sample odd %0.4f %0.6f", now, lane.v_odd);
  end

  always @(negedge ck2r) begin : word
    real now;
    now = $realtime;
    if (mode == "prbs")
      $display("word %0.4f %b %b", now, rx_e, rx_o);
  end

  always @(posedge ck2t) begin : sent
    real now;
    now = $realtime;
    if (mode == "prbs")
      $display("sent %0.4f %b", now, tx_d);
    if (cycle == cycles)
      $finish;
  end

endmodule
