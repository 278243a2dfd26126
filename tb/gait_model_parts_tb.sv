`timescale 1ps/1fs

// known-answer bench of the slicer, the bias and the retiming flip-flop models
//   trip:  each slicer's trip point at every trim code, found by bisecting its input
//   bias:  the input's lag behind vb after a full-scale trim step of one slicer (+side=even or odd)
//   flop:  the flip-flop's capture with d rising at offsets from its clock crossing
module gait_model_parts_tb;

  string mode, side;

  // slicers, each on its own table
  logic slicer_ck = 1'b0;
  logic [5:0] trim = 6'd0;
  real input_even = 0.0;
  real input_odd = 0.0;
  logic sample_even, sample_odd, q_even, q_odd;

  gait_model_slicer #(.TRIP_TABLE("trip_even_mv"), .OWN_OFFSET("offset_even_mv")) slicer_even (
    .ck(slicer_ck), .trim(trim), .v(input_even), .lag(0.0), .offset_mv(0.0), .sample(sample_even), .q(q_even));
  gait_model_slicer #(.TRIP_TABLE("trip_odd_mv"), .OWN_OFFSET("offset_odd_mv")) slicer_odd (
    .ck(slicer_ck), .trim(trim), .v(input_odd), .lag(0.0), .offset_mv(0.0), .sample(sample_odd), .q(q_odd));

  // bias
  logic bias_ck = 1'b0;
  logic [5:0] bias_trim_even = 6'd0;
  logic [5:0] bias_trim_odd = 6'd0;
  real lag;

  gait_model_bias bias (.ck8(bias_ck), .trim_even(bias_trim_even), .trim_odd(bias_trim_odd), .lag(lag));

  // flip-flop with a window of 5 ps each side
  logic flop_d = 1'b0;
  logic flop_ck = 1'b0;
  logic flop_q;

  gait_model_flop flop (.d(flop_d), .ck(flop_ck), .setup_ps(5.0), .hold_ps(5.0), .cq_ps(20.0), .q(flop_q));

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      mode = "trip";
    if (!$value$plusargs("side=%s", side))
      side = "even";
    assert (side == "even" || side == "odd") else $fatal(1, "side %0s", side);
    #10;
    if (mode == "trip") begin
      for (int code = 0; code < 64; code++) begin
        real low_even, high_even, low_odd, high_odd;
        trim = code[5:0];
        low_even = -120.0;
        high_even = 120.0;
        low_odd = -120.0;
        high_odd = 120.0;
        repeat (30) begin
          input_even = 0.5 * (low_even + high_even);
          input_odd = 0.5 * (low_odd + high_odd);
          slicer_ck = 1'b1;
          #60;
          slicer_ck = 1'b0;
          #65;
          if (q_even)
            high_even = input_even;
          else
            low_even = input_even;
          if (q_odd)
            high_odd = input_odd;
          else
            low_odd = input_odd;
        end
        $display("trip even %0d %0.4f", code, high_even);
        $display("trip odd %0d %0.4f", code, high_odd);
      end
    end else if (mode == "bias") begin
      for (int k = 0; k < 4000; k++) begin
        real now;
        if (k == 8 && side == "even")
          bias_trim_even = 6'd63;
        if (k == 8 && side == "odd")
          bias_trim_odd = 6'd63;
        bias_ck = 1'b1;
        #62.5;
        bias_ck = 1'b0;
        #62.5;
        now = $realtime;
        if (k % 40 == 0)
          $display("lag %0.4f %0.6f", now, lag);
      end
    end else if (mode == "flop") begin
      // offsets fall between whole picoseconds, so no change lands on a window edge
      for (int step = -12; step < 12; step++) begin
        real offset;
        offset = step + 0.5;
        flop_d = 1'b0;
        #100;
        flop_ck = 1'b0;
        #100;
        if (offset < 0) begin
          #(100 + offset);
          flop_d = 1'b1;
          #(-offset);
          flop_ck = 1'b1;
        end else begin
          #100;
          flop_ck = 1'b1;
          #(offset);
          flop_d = 1'b1;
        end
        #60;
        $display("flop %0.1f %b", offset, flop_q);
      end
    end
    $finish;
  end

endmodule
