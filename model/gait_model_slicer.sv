`timescale 1ps/1fs

// StrongARM slicer: samples the input an aperture after its clock crossing
//   q = (v + lag - trip[trim] - own - offset > 0), settled tcq after the clock crossing
//   trip is the slicer's own table, named by TRIP_TABLE (trip_even_mv or trip_odd_mv)
//   own is its input-referred offset with no trim, named by OWN_OFFSET (offset_even_mv or offset_odd_mv)
//   tcq = tcq_large + tau_r ln(v_large / |margin|), never below tcq_large
module gait_model_slicer #(
  parameter PARAMS = "",
  parameter TRIP_TABLE = "",
  parameter OWN_OFFSET = ""
) (
  input  logic       ck,
  input  logic [5:0] trim,
  input  real        v,
  input  real        lag,
  input  real        offset_mv,
  output logic       sample,
  output logic       q
);

  import gait_model_file::*;

  real trip [];
  real own;
  real aperture, cq_large, cq_small, v_large, v_small;
  real tau_regeneration;

  // the last decision's margin and sampling instant, for benches that record the eye
  real margin_mv = 0.0;
  real sampled_ps = 0.0;

  initial begin : load
    assert (TRIP_TABLE != "") else $fatal(1, "slicer without a trip table name");
    trip = entries(PARAMS, TRIP_TABLE);
    assert (OWN_OFFSET != "") else $fatal(1, "slicer without an offset name");
    own = number(PARAMS, OWN_OFFSET);
    assert (own > -100.0 && own < 100.0) else $fatal(1, "slicer offset %0s of %f mV", OWN_OFFSET, own);
    assert (trip.size() == 64) else $fatal(1, "trip table %0s has %0d codes", TRIP_TABLE, trip.size());
    aperture = number(PARAMS, "aperture_ps");
    cq_large = number(PARAMS, "slicer_cq_large_ps");
    cq_small = number(PARAMS, "slicer_cq_small_ps");
    v_large = number(PARAMS, "slicer_cq_large_mv");
    v_small = number(PARAMS, "slicer_cq_small_mv");
    assert (aperture > 0.0 && aperture < cq_large) else $fatal(1, "aperture %f ps, clock to q %f ps", aperture, cq_large);
    assert (cq_small >= cq_large && v_large > v_small && v_small > 0.0) else $fatal(1, "slicer clock to q figures");
    for (int i = 1; i < 32; i++)
      assert (trip[32 + i] > trip[32 + i - 1] && trip[i] < trip[i - 1]) else $fatal(1, "trim not monotonic at %0d in %0s", i, TRIP_TABLE);
    tau_regeneration = (cq_small - cq_large) / $ln(v_large / v_small);
    sample = 1'b0;
    q = 1'b0;
  end

  function automatic real clock_to_q(input real margin);
    real size;
    size = margin < 0.0 ? -margin : margin;
    if (size >= v_large)
      return cq_large;
    if (size < 1.0e-3)
      size = 1.0e-3;
    return cq_large + tau_regeneration * $ln(v_large / size);
  endfunction

  // the channel answers the sampling strobe at once; the input is read once the strobe has settled
  always @(posedge ck) begin : decide
    real margin, tcq;
    assert (!$isunknown(trim)) else $error("trim unknown");
    #(aperture);
    sampled_ps = $realtime;
    sample = 1'b1;
    #(cq_large - aperture);
    margin = v + lag - trip[trim] - own - offset_mv;
    margin_mv = margin;
    tcq = clock_to_q(margin);
    sample = 1'b0;
    if (tcq > cq_large)
      #(tcq - cq_large);
    q = margin > 0.0;
  end

endmodule
