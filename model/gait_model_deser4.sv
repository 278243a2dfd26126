`timescale 1ps/1fs

// deser4: a bit on every edge of ck4, the last four handed out after each rising edge of ck2, q0 earliest
module gait_model_deser4 #(
  parameter PARAMS = ""
) (
  input  logic       d,
  input  logic       ck4,
  input  logic       ck2,
  output logic [3:0] q
);

  import gait_model_file::*;

  real delay;
  logic [3:0] taken = 4'd0;

  initial begin : load
    delay = number(PARAMS, "deser_delay_ps");
    assert (delay > 0.0 && delay < 120.0) else $fatal(1, "deserialiser delay %f ps", delay);
    q = 4'd0;
  end

  // both edges named, because a level list with no read of ck4 is taken as combinational logic
  always @(posedge ck4 or negedge ck4)
    taken <= {d, taken[3:1]};

  // the word is read after the shift of the same edge has landed
  always @(posedge ck2) begin
    #(delay);
    q = taken;
  end

endmodule
