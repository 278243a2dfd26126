`timescale 1ps/1fs

// vb after a trim change: each slicer's trim current moves vb, and the data input follows vb
//   vb'  = (k (s_even + s_odd) - vb) / tau_vb
//   s    = trip[trim] - trip[0], from each slicer's own table
//   in'  = (vb - in) / tau_in
// lag = in - vb, in mV, is what the slicers see on top of the trim's own trip point
module gait_model_bias #(
  parameter PARAMS = ""
) (
  input  logic       ck8,
  input  logic [5:0] trim_even,
  input  logic [5:0] trim_odd,
  output real        lag
);

  import gait_model_file::*;

  real trip_even [], trip_odd [];
  real per_trip, tau_vb, tau_in;

  real vb = 0.0;
  real vin = 0.0;
  real target = 0.0;
  real updated = 0.0;
  bit settled = 1'b0;

  initial begin : load
    trip_even = entries(PARAMS, "trip_even_mv");
    trip_odd = entries(PARAMS, "trip_odd_mv");
    assert (trip_even.size() == 64 && trip_odd.size() == 64)
      else $fatal(1, "trip tables have %0d and %0d codes", trip_even.size(), trip_odd.size());
    per_trip = number(PARAMS, "vb_per_trip");
    tau_vb = 1000.0 * number(PARAMS, "vb_tau_ns");
    tau_in = 1000.0 * number(PARAMS, "input_tau_ns");
    assert (per_trip >= 0.0 && per_trip < 1.0) else $fatal(1, "vb per trip %f", per_trip);
    assert (tau_vb > 0.0 && tau_in > 0.0 && tau_vb != tau_in) else $fatal(1, "vb time constants %f %f", tau_vb, tau_in);
    void'($value$plusargs("gait_bias_settled=%d", settled));
    lag = 0.0;
  end

  // exact over each clock period, with the target of the trims seen at its start
  always @(posedge ck8) begin : settle
    real now, dt, a, c, decay_vb, decay_in;
    now = $realtime;
    assert (!$isunknown(trim_even) && !$isunknown(trim_odd)) else $error("trim unknown");
    dt = now - updated;
    updated = now;
    a = vb - target;
    c = vin - target;
    decay_vb = $exp(-dt / tau_vb);
    decay_in = $exp(-dt / tau_in);
    vb = target + a * decay_vb;
    vin = target + c * decay_in + a * tau_vb / (tau_vb - tau_in) * (decay_vb - decay_in);
    lag <= vin - vb;
    target = per_trip * ((trip_even[trim_even] - trip_even[0]) + (trip_odd[trim_odd] - trip_odd[0]));
    // a bench with fixed trims starts vb where they settle it, as the transistor lane's initial condition does
    if (settled) begin
      vb = target;
      vin = target;
      settled = 1'b0;
    end
  end

endmodule
