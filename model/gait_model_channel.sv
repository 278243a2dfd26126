`timescale 1ps/1fs

module gait_model_channel #(
  parameter PARAMS = ""
) (
  input  logic       ck8,
  input  logic [1:0] pair,
  input  real        phase_ps,
  input  logic       sample_even,
  input  logic       sample_odd,
  // slicer input in mV about its bias, valid at the sampling instants
  output real        v_even,
  output real        v_odd
);

  import gait_model_file::*;

  localparam int BITS = 64;
  localparam real MEAN = 0.5;

  real pulse [];
  int pulse_count;
  real pulse_start, pulse_step, launch_even, launch_odd, period, tau;
  real area, centroid, pulse_end;

  // launched bits, oldest first
  logic bit_value [0:BITS-1];
  real bit_time [0:BITS-1];
  int head = 0;
  int folded = 0;

  // wander w = wander_at * exp(-(t - wander_time) / tau)
  real wander_at = 0.0;
  real wander_time = 0.0;

  initial begin : load
    real weighted;
    pulse = entries(PARAMS, "pulse_mv");
    pulse_count = pulse.size();
    pulse_start = number(PARAMS, "pulse_start_ps");
    pulse_step = number(PARAMS, "pulse_step_ps");
    launch_even = number(PARAMS, "launch_even_ps");
    launch_odd = number(PARAMS, "launch_odd_ps");
    period = number(PARAMS, "clock_period_ps");
    tau = 1000.0 * number(PARAMS, "coupling_tau_ns");
    assert (pulse_count > 8) else $fatal(1, "pulse response missing");
    assert (pulse_step > 0.0 && pulse_step <= 5.0) else $fatal(1, "pulse step %f ps", pulse_step);
    assert (pulse_start <= 0.0 && pulse_start > -200.0) else $fatal(1, "pulse start %f ps", pulse_start);
    assert (period > 100.0 && period < 150.0) else $fatal(1, "clock period %f ps", period);
    assert (launch_even >= 0.0 && launch_even < period) else $fatal(1, "even launch %f ps", launch_even);
    assert (launch_odd > launch_even && launch_odd < launch_even + period)
      else $fatal(1, "odd launch %f ps", launch_odd);
    assert (tau > 1000.0 && tau < 100000.0) else $fatal(1, "coupling time constant %f ps", tau);

    area = 0.0;
    weighted = 0.0;
    for (int i = 0; i < pulse_count; i++) begin
      area += pulse[i] * pulse_step;
      weighted += pulse[i] * pulse_step * (pulse_start + i * pulse_step);
    end
    assert (area > 0.0) else $fatal(1, "pulse response has no positive area");
    centroid = weighted / area;
    pulse_end = pulse_start + (pulse_count - 1) * pulse_step;
    assert (pulse_end - pulse_start < (BITS - 8) * period / 2.0) else $fatal(1, "pulse longer than the bit buffer");
    for (int i = 0; i < BITS; i++) begin
      bit_value[i] = 1'b0;
      bit_time[i] = -1.0e12;
    end
  end

  function automatic real response(input real age);
    real position, fraction;
    int i;
    if (age < pulse_start || age >= pulse_end)
      return 0.0;
    position = (age - pulse_start) / pulse_step;
    i = int'($floor(position));
    fraction = position - i;
    return pulse[i] * (1.0 - fraction) + pulse[i + 1] * fraction;
  endfunction

  function automatic real level(input logic value);
    return (value ? 1.0 : 0.0) - MEAN;
  endfunction

  // launch
  always @(posedge ck8) begin : launch
    real now;
    now = $realtime;
    assert (!$isunknown(pair)) else $error("serialiser bits unknown");
    bit_value[head % BITS] = pair[0];
    bit_time[head % BITS] = now + period + launch_even + phase_ps;
    head++;
    bit_value[head % BITS] = pair[1];
    bit_time[head % BITS] = now + period + launch_odd + phase_ps;
    head++;
  end

  // the sampling instants of both slicers arrive in time order, so bits fold into w once
  function automatic real input_at(input real t);
    real sum, age, fold_at;
    while (folded < head && bit_time[folded % BITS] + centroid <= t) begin
      fold_at = bit_time[folded % BITS] + centroid;
      wander_at = wander_at * $exp(-(fold_at - wander_time) / tau) - level(bit_value[folded % BITS]) * area / tau;
      wander_time = fold_at;
      folded++;
    end
    assert (head - folded < BITS) else $fatal(1, "bit buffer overrun");
    sum = wander_at * $exp(-(t - wander_time) / tau);
    for (int n = head - 1; n >= 0 && n >= head - BITS; n--) begin
      age = t - bit_time[n % BITS];
      if (age >= pulse_end)
        break;
      sum += level(bit_value[n % BITS]) * response(age);
    end
    return sum;
  endfunction

  always @(posedge sample_even) begin : even
    real now;
    now = $realtime;
    v_even = input_at(now);
  end

  always @(posedge sample_odd) begin : odd
    real now;
    now = $realtime;
    v_odd = input_at(now);
  end

endmodule
