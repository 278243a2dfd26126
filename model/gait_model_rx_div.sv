`timescale 1ps/1fs

// rx_div: ckr divided by two and four on its falling edges; ck2 rises on the falling edge
// whose count matches the start phase
module gait_model_rx_div #(
  parameter PARAMS = ""
) (
  input  logic       ckr,
  input  logic [1:0] start_phase,
  output logic       ck4,
  output logic       ck2
);

  import gait_model_file::*;

  real delay;
  logic [1:0] edges = 2'd0;

  initial begin : load
    delay = number(PARAMS, "divider_delay_ps");
    assert (delay > 0.0 && delay < 60.0) else $fatal(1, "divider delay %f ps", delay);
    ck4 = 1'b0;
    ck2 = 1'b0;
  end

  always @(negedge ckr) begin : divide
    logic next4, next2;
    assert (!$isunknown(start_phase)) else $error("divider start phase unknown");
    next4 = ~ck4;
    next2 = ck2;
    if (edges == start_phase)
      next2 = 1'b1;
    else if (edges == start_phase + 2'd2)
      next2 = 1'b0;
    edges = edges + 2'd1;
    #(delay);
    ck4 = next4;
    ck2 = next2;
  end

endmodule
