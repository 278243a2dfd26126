`timescale 1ps/1fs

// the model lane on a fixed bit stream with fixed codes and trims, every slicer decision recorded
module gait_model_eye;

  logic start = 1'b0;
  logic ck2t, ck2r;
  logic [7:0] tx_d = 8'h00;
  logic [6:0] code_even, code_odd;
  logic [5:0] trim_even, trim_odd;
  logic [3:0] rx_e, rx_o;

  string stream_path, out_path;
  bit stream [$];
  int frame = 0;
  int frames, out;
  int decisions_even = 0;
  int decisions_odd = 0;
  real period;

  gait_model_lane lane (
    .start(start), .ck2t(ck2t), .tx_d(tx_d), .code_even(code_even), .code_odd(code_odd),
    .trim_even(trim_even), .trim_odd(trim_odd), .ck2r(ck2r), .rx_e(rx_e), .rx_o(rx_o));

  function automatic int setting(input string name, input int top);
    int value;
    assert ($value$plusargs({name, "=%d"}, value)) else $fatal(1, "no +%0s", name);
    assert (value >= 0 && value <= top) else $fatal(1, "+%0s=%0d outside 0 to %0d", name, value, top);
    return value;
  endfunction

  function automatic logic [7:0] word(input int index);
    logic [7:0] bits;
    for (int k = 0; k < 8; k++)
      bits[k] = stream[8 * index + k];
    return bits;
  endfunction

  initial begin : setup
    int handle, character;
    code_even = 7'(setting("code_even", 127));
    code_odd = 7'(setting("code_odd", 127));
    trim_even = 6'(setting("trim_even", 63));
    trim_odd = 6'(setting("trim_odd", 63));
    assert ($value$plusargs("stream=%s", stream_path)) else $fatal(1, "no +stream");
    assert ($value$plusargs("out=%s", out_path)) else $fatal(1, "no +out");
    // the records are taken with vb where the fixed trims settle it, as in the transistor lane
    assert ($test$plusargs("gait_bias_settled=1")) else $fatal(1, "no +gait_bias_settled=1");

    // the stream: 0 and 1 only, line ends allowed, whole words of eight
    handle = $fopen(stream_path, "r");
    assert (handle != 0) else $fatal(1, "stream file %0s does not open", stream_path);
    for (character = $fgetc(handle); character != -1; character = $fgetc(handle)) begin
      if (character == "0" || character == "1")
        stream.push_back(character == "1");
      else
        assert (character == "\n" || character == "\r") else $fatal(1, "stream file %0s: character %0d", stream_path, character);
    end
    $fclose(handle);
    assert (stream.size() >= 16 && stream.size() % 8 == 0)
      else $fatal(1, "stream file %0s holds %0d bits, not whole words of eight", stream_path, stream.size());
    frames = stream.size() / 8;

    out = $fopen(out_path, "w");
    assert (out != 0) else $fatal(1, "%0s does not open", out_path);
    period = lane.clock.period;
    tx_d = word(0);
    #10 start = 1'b1;
  end

  // the serialiser takes tx_d at the rising edge of ck2t and sends d0 first, so the next word is
  // presented half a frame ahead of that edge
  always @(negedge ck2t) begin
    frame++;
    if (frame < frames)
      tx_d = word(frame);
    else
      tx_d = 8'h00;
    // the last word's bits reach the slicers within a few periods, the longest delay line taking three
    if (frame == frames + 4) begin
      $fwrite(out, "grid %.4f\n", lane.channel.grid);
      $fwrite(out, "end\n");
      $fclose(out);
      $finish;
    end
  end

  // launch q sends this pair at its rising ck8 edge
  always @(negedge lane.ck8)
    $fwrite(out, "l %0d %0d %0d %.4f\n", lane.channel.launches, lane.pair[0], lane.pair[1], lane.channel.last_rise + period);

  always @(negedge lane.slicer_even.sample) begin
    $fwrite(out, "e %0d %.4f %.6f\n", decisions_even, lane.slicer_even.sampled_ps, lane.slicer_even.margin_mv);
    decisions_even++;
  end

  always @(negedge lane.slicer_odd.sample) begin
    $fwrite(out, "o %0d %.4f %.6f\n", decisions_odd, lane.slicer_odd.sampled_ps, lane.slicer_odd.margin_mv);
    decisions_odd++;
  end

endmodule
