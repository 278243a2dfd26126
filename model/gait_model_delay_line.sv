`timescale 1ps/1fs

// delay line and clock path from the clock pad to the slicer clock, one table entry a code
//   even line: slicer clock rises delay_even[code] after the forwarded clock's rising crossing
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

  real delay [0:127];
  int delay_count = 0;
  real period = -1.0;
  logic [6:0] previous = 7'd0;
  bit started = 1'b0;
  bit running = 1'b0;

  initial begin : load
    int handle, count, index;
    string line, name;
    real value, first, second;
    handle = open(path(PARAMS));
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#")
        continue;
      // a scalar line ends early, which simulators count differently, so it is read again
      count = $sscanf(line, "%s %f %f", name, first, second);
      if (count != 3)
        count = $sscanf(line, "%s %f", name, first);
      assert (count == 2 || count == 3) else $fatal(1, "parameter file: unreadable line '%s'", line);
      index = int'(first);
      value = count == 3 ? second : first;
      if (name == (ODD ? "delay_odd_ps" : "delay_even_ps")) begin
        assert (index >= 0 && index < 128) else $fatal(1, "delay index %0d", index);
        delay[index] = value;
        delay_count++;
      end else if (name == "clock_period_ps")
        period = value;
    end
    $fclose(handle);
    assert (delay_count == 128) else $fatal(1, "delay table has %0d codes", delay_count);
    assert (period > 100.0 && period < 150.0) else $fatal(1, "clock period %f ps", period);
    for (int i = 1; i < 128; i++)
      assert (delay[i] > delay[i - 1]) else $fatal(1, "delay table not monotonic at code %0d", i);
    assert (delay[0] > 0.0 && delay[127] - delay[0] < period) else $fatal(1, "delay table range");
    ck = 1'b0;
  end

  function automatic real path_delay();
    assert (!$isunknown(code)) else $error("delay code unknown");
    assert (!started || code == previous || code == previous + 7'd1 || code == previous - 7'd1)
      else $error("delay code jumped from %0d to %0d", previous, code);
    previous = code;
    started = 1'b1;
    assert (delay[code] + (ODD ? skew_ps : 0.0) > 0.0) else $fatal(1, "negative clock path delay");
    return delay[code] + (ODD ? skew_ps : 0.0);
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
