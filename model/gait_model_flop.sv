`timescale 1ps/1fs

// flip-flop with a setup and hold window: a change of d from setup before to hold after
// the clock crossing leaves q at the other value from the one d held at the crossing
module gait_model_flop (
  input  logic d,
  input  logic ck,
  input  real  setup_ps,
  input  real  hold_ps,
  input  real  cq_ps,
  output logic q
);

  real changed = -1.0e12;

  initial q = 1'b0;

  // both edges named, because a level list with no read of d is taken as combinational logic
  always @(posedge d or negedge d) begin : change
    real now;
    // $realtime passes through a variable, because Verilator truncates it inside an expression
    now = $realtime;
    changed = now;
  end

  always @(posedge ck) begin : capture
    real clock;
    logic value;
    clock = $realtime;
    value = d;
    assert (setup_ps + hold_ps >= 0.0 && cq_ps > hold_ps) else $fatal(1, "flip-flop window");
    if (hold_ps > 0.0)
      #(hold_ps);
    if (changed > clock - setup_ps)
      value = ~value;
    #(cq_ps - (hold_ps > 0.0 ? hold_ps : 0.0));
    q = value;
  end

endmodule
