`timescale 1ps/1fs

// delay line and clock path from the clock pad to the slicer clock, one table entry a code
//   even line: slicer clock rises delay_even[code] + skew after the forwarded clock's rising crossing
//   odd line:  slicer clock rises delay_odd[code] + skew after its falling crossing
module gait_model_delay_line #(
  parameter PARAMS = "",
  parameter bit ODD = 1'b0
) (
  input  logic       ck8,
  input  logic [6:0] code,
  input  real        skew_ps,
  output logic       ck
);

  import gait_model_file::*;

  real delay [];
  real period;
  logic [6:0] previous = 7'd0;
  bit started = 1'b0;
  bit running = 1'b0;

  initial begin : load
    delay = entries(PARAMS, ODD ? "delay_odd_ps" : "delay_even_ps");
    assert (delay.size() == 128) else $fatal(1, "delay table has %0d codes", delay.size());
    period = number(PARAMS, "clock_period_ps");
    assert (period > 100.0 && period < 150.0) else $fatal(1, "clock period %f ps", period);
    // one code step must stay well inside a period, so edges in flight never pass each other
    for (int i = 1; i < 128; i++)
      assert (delay[i] > delay[i - 1] && delay[i] - delay[i - 1] < period / 4.0)
        else $fatal(1, "delay table not monotonic or stepping too far at code %0d", i);
    assert (delay[0] > 0.0 && delay[127] - delay[0] < 3.0 * period) else $fatal(1, "delay table range");
    ck = 1'b0;
  end

  function automatic real path_delay();
    assert (!$isunknown(code)) else $error("delay code unknown");
    assert (!started || code == previous || code == previous + 7'd1 || code == previous - 7'd1)
      else $error("delay code jumped from %0d to %0d", previous, code);
    previous = code;
    started = 1'b1;
    assert (delay[code] + skew_ps > 0.0) else $fatal(1, "negative clock path delay");
    return delay[code] + skew_ps;
  endfunction

  // each edge runs as its own process, because the path is longer than a clock period
  task automatic pulse(input real after);
    #(after);
    ck = 1'b1;
    #(period / 2.0);
    ck = 1'b0;
  endtask

  // the even line starts from the forwarded clock's rising crossing, the odd line from its falling
  // crossing; the falling edge from the clock's start-up level is not a crossing
  always @(posedge ck8) begin : rising
    real total;
    running = 1'b1;
    if (!ODD) begin
      total = path_delay();
      fork
        pulse(total);
      join_none
    end
  end

  always @(negedge ck8) begin : falling
    real total;
    if (ODD && running) begin
      total = path_delay();
      fork
        pulse(total);
      join_none
    end
  end

endmodule
