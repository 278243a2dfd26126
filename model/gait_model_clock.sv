`timescale 1ps/1fs

// forwarded clock at the receiver, as the clock coupling output crosses vb
module gait_model_clock #(
  parameter PARAMS = ""
) (
  input  logic start,
  output logic ck8
);

  import gait_model_file::*;

  real period = -1.0;
  real high = -1.0;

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
      if (name == "clock_period_ps")
        period = value;
      else if (name == "clock_fall_ps")
        high = value;
    end
    $fclose(handle);
    assert (period > 100.0 && period < 150.0) else $fatal(1, "clock period %f ps", period);
    assert (high > 0.3 * period && high < 0.7 * period) else $fatal(1, "clock high time %f ps", high);
  end

  initial begin
    ck8 = 1'b0;
    #1;
    wait (start === 1'b1);
    forever begin
      ck8 = 1'b1;
      #(high);
      ck8 = 1'b0;
      #(period - high);
    end
  end

endmodule
