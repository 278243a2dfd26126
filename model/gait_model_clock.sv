`timescale 1ps/1fs

// forwarded clock at the receiver, as the clock coupling output crosses vb
module gait_model_clock #(
  parameter PARAMS = ""
) (
  input  logic start,
  output logic ck8
);

  import gait_model_file::*;

  real period, high;

  initial begin : load
    period = number(PARAMS, "clock_period_ps");
    high = number(PARAMS, "clock_fall_ps");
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
