`timescale 1ps/1fs

// rx_retime: the even decision on the odd clock, then on ckr; the odd decision on ckr
// both clocks pass a replica delay first, so each decision is taken about 1 UI + 20 ps after it was made
module gait_model_retime #(
  parameter PARAMS = ""
) (
  input  logic de,
  input  logic do_,
  input  logic cke,
  input  logic cko,
  output logic qe,
  output logic qo,
  output logic ckr
);

  import gait_model_file::*;

  real replica, setup, hold, cq;
  logic odd_clock;
  logic first;

  initial begin : load
    replica = number(PARAMS, "replica_delay_ps");
    setup = number(PARAMS, "flop_setup_ps");
    hold = number(PARAMS, "flop_hold_ps");
    cq = number(PARAMS, "flop_cq_ps");
    assert (replica > 0.0 && replica < 50.0) else $fatal(1, "replica delay %f ps", replica);
    assert (setup > -20.0 && setup < 40.0 && hold > -20.0 && hold < 40.0 && setup + hold >= 0.0)
      else $fatal(1, "flip-flop setup %f ps, hold %f ps", setup, hold);
    assert (cq > hold && cq < 60.0) else $fatal(1, "flip-flop clock to q %f ps", cq);
    ckr = 1'b0;
    odd_clock = 1'b0;
  end

  // replica delays, one process for each edge; the delay is well under half a period
  always @(posedge cke) begin
    #(replica);
    ckr = 1'b1;
  end

  always @(negedge cke) begin
    #(replica);
    ckr = 1'b0;
  end

  always @(posedge cko) begin
    #(replica);
    odd_clock = 1'b1;
  end

  always @(negedge cko) begin
    #(replica);
    odd_clock = 1'b0;
  end

  gait_model_flop even_first (.d(de), .ck(odd_clock), .setup_ps(setup), .hold_ps(hold), .cq_ps(cq), .q(first));
  gait_model_flop even_second (.d(first), .ck(ckr), .setup_ps(setup), .hold_ps(hold), .cq_ps(cq), .q(qe));
  gait_model_flop odd (.d(do_), .ck(ckr), .setup_ps(setup), .hold_ps(hold), .cq_ps(cq), .q(qo));

endmodule
