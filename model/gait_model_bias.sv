`timescale 1ps/1fs

// vb after a trim change: each slicer's trim current moves vb, and the data input follows vb
//   vb'  = (k (trip_even + trip_odd) - vb) / tau_vb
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

  real trip [0:63];
  int trip_count = 0;
  real per_trip = -1.0;
  real tau_vb = -1.0;
  real tau_in = -1.0;

  real vb = 0.0;
  real vin = 0.0;
  real target = 0.0;
  real updated = 0.0;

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
      if (name == "trip_mv") begin
          assert (index >= 0 && index < 64) else $fatal(1, "trip index %0d", index);
          trip[index] = value;
          trip_count++;
        end
      else if (name == "vb_per_trip")
        per_trip = value;
      else if (name == "vb_tau_ns")
        tau_vb = 1000.0 * value;
      else if (name == "input_tau_ns")
        tau_in = 1000.0 * value;
    end
    $fclose(handle);
    assert (trip_count == 64) else $fatal(1, "trip table has %0d codes", trip_count);
    assert (per_trip >= 0.0 && per_trip < 1.0) else $fatal(1, "vb per trip %f", per_trip);
    assert (tau_vb > 0.0 && tau_in > 0.0 && tau_vb != tau_in) else $fatal(1, "vb time constants %f %f", tau_vb, tau_in);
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
    target = per_trip * (trip[trim_even] + trip[trim_odd] - 2.0 * trip[0]);
  end

endmodule
