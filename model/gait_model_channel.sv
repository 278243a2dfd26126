`timescale 1ps/1fs

// driver, channel and coupling network from a rising and a falling edge response
//   y(t) = D0 exp(-t / tau) + sum over transitions k of s_k h(t - t_k),  s_k = +1 rising, -1 falling
//   h = g - L within the edge's table, L its droop through the coupling's high pass
//   h = h_end exp(-(age - W) / tau) beyond the table's end W
//   D0 = -P/2: every bit starts at 0 with the coupling capacitor at its mean charge
// neighbours, PRBS9 each, switching on the data's grid a UI apart
//   x_n(t) = sum over neighbour transitions k of s_k c_n(t - t_k),  t_k = T0 + X + (k - N) UI
//   data slicers see y + x_a + x_b
//   clock crossings move by -(x_c + x_d) / slope, rising or falling slope at the crossing; a line's
//   edge at c_k + D(code) takes the move of crossing c_k - M T, M the line's whole periods beyond its table
//   T0 the first launch's boundary, X = neighbour_phase_ps, N = +gait_neighbour_bit
//   x is periodic in t - T0 - X over the pattern's 511 UI and linear between the points where a
//   table entry falls on some transition's age; where those lie on a grid of half a table step,
//   each cell of that grid keeps x's line once it is first needed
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
  output real        v_odd,
  // crosstalk's move of the crossing that launched each line's next edge
  output real        shift_even,
  output real        shift_odd
);

  import gait_model_file::*;

  localparam int TRANSITIONS = 64;

  real rise [];
  real fall [];
  int last;
  real start, step, span, plateau, tau, period;
  real rise_end, fall_end;
  real launch_rise_even, launch_fall_even, launch_rise_odd, launch_fall_odd;

  // transitions in launch order, from the oldest not yet folded
  logic rising [0:TRANSITIONS-1];
  real instant [0:TRANSITIONS-1];
  int head = 0;
  int oldest = 0;
  logic previous = 1'b0;

  // pairs launched so far, one a ck8 edge from the first, for benches that align the neighbours
  int launches = 0;

  // D0 and the folded transitions, d = old_at * exp(-(t - old_time) / tau)
  real old_at = 0.0;
  real old_time = 0.0;

  // neighbours: a and b beside the data line, c and d beside the clock line
  localparam int NEIGHBOURS = 4;
  localparam int PATTERN = 511;
  // one table and one pattern after the other, a to d, since Icarus Verilog takes no array of dynamic arrays
  bit pattern [NEIGHBOURS * PATTERN];
  // +1 where a pattern bit rises from the one before it, -1 where it falls, 0 where it holds
  real edge_sign [NEIGHBOURS * PATTERN];
  real coupled [];
  real ui, coupled_start, coupled_step, coupled_span, neighbour_phase, slope_rise, slope_fall, clock_high;
  // whole periods from the crossing to the edge it launches, beyond each line's table
  int periods_even, periods_odd;
  int coupled_last;
  // cells of half a table step over the neighbours' period, one row a pair: x = cell_at + cell_slope (u - cell start)
  real cell_width;
  int cells = 0;
  real cell_at [];
  real cell_slope [];
  bit cell_known [];
  int neighbour_bit = 0;
  real grid = 0.0;
  real last_rise = 0.0;
  bit gridded = 1'b0;

  // droop of the coupling's high pass over the table, trapezoidal between its entries
  function automatic numbers high_pass(input numbers shape);
    numbers passed;
    real decay, droop;
    decay = $exp(-step / tau);
    passed = new[shape.size()];
    droop = 0.0;
    passed[0] = shape[0];
    for (int i = 1; i < shape.size(); i++) begin
      droop = decay * droop + (1.0 - decay) * (shape[i - 1] + shape[i]) / 2.0;
      passed[i] = shape[i] - droop;
    end
    return passed;
  endfunction

  function automatic string neighbour_name(input int n);
    case (n)
      0: return "a";
      1: return "b";
      2: return "c";
      default: return "d";
    endcase
  endfunction

  initial begin : load
    numbers edge_rise, edge_fall;
    edge_rise = entries(PARAMS, "edge_rise_mv");
    edge_fall = entries(PARAMS, "edge_fall_mv");
    start = number(PARAMS, "edge_start_ps");
    step = number(PARAMS, "edge_step_ps");
    plateau = number(PARAMS, "edge_plateau_mv");
    launch_rise_even = number(PARAMS, "launch_rise_even_ps");
    launch_fall_even = number(PARAMS, "launch_fall_even_ps");
    launch_rise_odd = number(PARAMS, "launch_rise_odd_ps");
    launch_fall_odd = number(PARAMS, "launch_fall_odd_ps");
    period = number(PARAMS, "clock_period_ps");
    tau = 1000.0 * number(PARAMS, "coupling_tau_ns");
    assert (edge_rise.size() > 8 && edge_fall.size() == edge_rise.size())
      else $fatal(1, "edge responses of %0d and %0d entries", edge_rise.size(), edge_fall.size());
    last = edge_rise.size() - 1;
    assert (step > 0.0 && step <= 5.0) else $fatal(1, "edge step %f ps", step);
    assert (start <= 0.0 && start > -200.0) else $fatal(1, "edge start %f ps", start);
    assert (plateau > 0.0 && plateau < 1000.0) else $fatal(1, "edge plateau %f mV", plateau);
    assert (edge_rise[0] > -0.01 * plateau && edge_rise[0] < 0.01 * plateau
            && edge_fall[0] > -0.01 * plateau && edge_fall[0] < 0.01 * plateau)
      else $fatal(1, "edge responses start at %f and %f mV", edge_rise[0], edge_fall[0]);
    assert (edge_rise[last] > plateau - 0.01 && edge_rise[last] < plateau + 0.01
            && edge_fall[last] > plateau - 0.01 && edge_fall[last] < plateau + 0.01)
      else $fatal(1, "edge responses end at %f and %f mV, plateau %f mV", edge_rise[last], edge_fall[last], plateau);
    assert (period > 100.0 && period < 150.0) else $fatal(1, "clock period %f ps", period);
    // a slow serialiser can launch one kind of transition most of a period from the others
    assert (launch_rise_even > -period && launch_rise_even < 2.0 * period
            && launch_fall_even > -period && launch_fall_even < 2.0 * period)
      else $fatal(1, "even launches %f and %f ps", launch_rise_even, launch_fall_even);
    assert (launch_rise_odd > -period && launch_rise_odd < 2.0 * period
            && launch_fall_odd > -period && launch_fall_odd < 2.0 * period)
      else $fatal(1, "odd launches %f and %f ps", launch_rise_odd, launch_fall_odd);
    assert (tau > 1000.0 && tau < 100000.0) else $fatal(1, "coupling time constant %f ps", tau);

    span = start + last * step;
    assert (span - start < (TRANSITIONS - 8) * period / 2.0) else $fatal(1, "edge longer than the transition buffer");
    rise = high_pass(edge_rise);
    fall = high_pass(edge_fall);
    rise_end = rise[last];
    fall_end = fall[last];

    old_at = -plateau / 2.0;
    old_time = 0.0;

    ui = period / 2.0;
    coupled_start = number(PARAMS, "xtalk_start_ps");
    coupled_step = number(PARAMS, "xtalk_step_ps");
    neighbour_phase = number(PARAMS, "neighbour_phase_ps");
    slope_rise = number(PARAMS, "clock_slope_rise_mv_ps");
    slope_fall = number(PARAMS, "clock_slope_fall_mv_ps");
    clock_high = number(PARAMS, "clock_fall_ps");
    assert (coupled_step > 0.0 && coupled_step <= 5.0 && coupled_start <= 0.0 && coupled_start > -200.0)
      else $fatal(1, "crosstalk tables from %f ps in steps of %f ps", coupled_start, coupled_step);
    assert (slope_rise > 0.5 && slope_fall < -0.5) else $fatal(1, "clock slopes %f and %f mV/ps", slope_rise, slope_fall);
    periods_even = whole(number(PARAMS, "delay_periods_even"));
    periods_odd = whole(number(PARAMS, "delay_periods_odd"));
    void'($value$plusargs("gait_neighbour_bit=%d", neighbour_bit));
    assert (neighbour_bit >= 0 && neighbour_bit < PATTERN) else $fatal(1, "neighbour bit %0d", neighbour_bit);
    for (int n = 0; n < NEIGHBOURS; n++) begin
      int state;
      numbers steps;
      steps = entries(PARAMS, {"xtalk_", neighbour_name(n), "_mv"});
      if (n == 0) begin
        assert (steps.size() > 8) else $fatal(1, "crosstalk table a has %0d entries", steps.size());
        coupled_last = steps.size() - 1;
        coupled = new[NEIGHBOURS * steps.size()];
      end
      assert (steps.size() == coupled_last + 1)
        else $fatal(1, "crosstalk table %0s has %0d entries", neighbour_name(n), steps.size());
      foreach (steps[i])
        coupled[n * (coupled_last + 1) + i] = steps[i];
      state = int'(number(PARAMS, {"neighbour_seed_", neighbour_name(n)}));
      assert (state > 0 && state < 512) else $fatal(1, "neighbour %0s seed %0d", neighbour_name(n), state);
      // taps 9 and 5, as the transistor lane's sources
      for (int k = 0; k < PATTERN; k++) begin
        pattern[n * PATTERN + k] = state[8] ^ state[4];
        state = ((state << 1) | pattern[n * PATTERN + k]) & 9'h1ff;
      end
      for (int k = 0; k < PATTERN; k++) begin
        bit was, is;
        was = pattern[n * PATTERN + (k == 0 ? PATTERN - 1 : k - 1)];
        is = pattern[n * PATTERN + k];
        edge_sign[n * PATTERN + k] = was == is ? 0.0 : (is ? 1.0 : -1.0);
      end
    end
    coupled_span = coupled_start + coupled_last * coupled_step;
    // the cells hold x exactly only where every breakpoint falls on their grid; otherwise each instant sums its terms
    cell_width = coupled_step / 2.0;
    if (on_cells(ui) && on_cells(coupled_start)) begin
      cells = int'($floor(PATTERN * ui / cell_width + 0.5));
      cell_at = new[2 * cells];
      cell_slope = new[2 * cells];
      cell_known = new[2 * cells];
    end
    shift_even = 0.0;
    shift_odd = 0.0;
  end

  function automatic int whole(input real periods);
    assert (periods >= 0.0 && periods <= 8.0 && periods == $floor(periods))
      else $fatal(1, "clock path of %f whole periods beyond its table", periods);
    return int'(periods);
  endfunction

  function automatic real sign(input logic up);
    return up ? 1.0 : -1.0;
  endfunction

  function automatic real at_end(input logic up);
    return up ? rise_end : fall_end;
  endfunction

  function automatic real response(input logic up, input real age);
    real position, fraction;
    int i;
    if (age < start)
      return 0.0;
    position = (age - start) / step;
    if (position >= last)
      return at_end(up) * $exp(-(age - span) / tau);
    i = int'($floor(position));
    fraction = position - i;
    if (up)
      return rise[i] * (1.0 - fraction) + rise[i + 1] * fraction;
    return fall[i] * (1.0 - fraction) + fall[i + 1] * fraction;
  endfunction

  // fold only up to an instant that no later sample precedes, since a folded transition counts as its
  // tail from then on; one launched out of order waits behind the one before it, on its tail in response()
  function automatic void fold(input real t);
    real fold_at;
    while (oldest < head && instant[oldest % TRANSITIONS] + span <= t) begin
      fold_at = instant[oldest % TRANSITIONS] + span;
      old_at = old_at * $exp(-(fold_at - old_time) / tau)
        + sign(rising[oldest % TRANSITIONS]) * at_end(rising[oldest % TRANSITIONS]);
      old_time = fold_at;
      oldest++;
    end
  endfunction

  // a transition only where the bit differs from the one before it
  function automatic void launch_bit(input logic value, input real boundary, input real rise_launch, input real fall_launch);
    if (value != previous) begin
      assert (head - oldest < TRANSITIONS) else $fatal(1, "transition buffer overrun");
      rising[head % TRANSITIONS] = value;
      instant[head % TRANSITIONS] = boundary + (value ? rise_launch : fall_launch);
      head++;
    end
    previous = value;
  endfunction

  // a pair of neighbours on the same grid share each transition's age, so one pass serves both; u = t - T0 - X
  function automatic real pair_sum(input int first, input real u);
    real sum, position, fraction, first_sign, second_sign;
    int earliest, latest, index, i, base, other;
    earliest = int'($floor((u - coupled_span) / ui));
    latest = int'($ceil((u - coupled_start) / ui));
    index = (earliest + neighbour_bit) % PATTERN;
    if (index < 0)
      index += PATTERN;
    base = first * (coupled_last + 1);
    other = base + coupled_last + 1;
    sum = 0.0;
    for (int k = earliest; k <= latest; k++) begin
      first_sign = edge_sign[first * PATTERN + index];
      second_sign = edge_sign[(first + 1) * PATTERN + index];
      if (first_sign != 0.0 || second_sign != 0.0) begin
        position = (u - k * ui - coupled_start) / coupled_step;
        if (position >= 0.0 && position < coupled_last) begin
          i = int'($floor(position));
          fraction = position - i;
          sum += first_sign * (coupled[base + i] + fraction * (coupled[base + i + 1] - coupled[base + i]))
            + second_sign * (coupled[other + i] + fraction * (coupled[other + i + 1] - coupled[other + i]));
        end
      end
      index = index == PATTERN - 1 ? 0 : index + 1;
    end
    return sum;
  endfunction

  function automatic bit on_cells(input real value);
    real ratio;
    ratio = value / cell_width;
    return ratio - $floor(ratio + 0.5) < 1e-9 && $floor(ratio + 0.5) - ratio < 1e-9;
  endfunction

  // the pair's crosstalk at t, from its cell's line; a cell's line comes from two sums inside it
  function automatic real pair_crosstalk(input int first, input real t);
    real u, f1, f2;
    int index, slot;
    if (!gridded)
      return 0.0;
    if (cells == 0)
      return pair_sum(first, t - grid);
    u = t - grid;
    u = u - PATTERN * ui * $floor(u / (PATTERN * ui));
    index = int'($floor(u / cell_width));
    if (index >= cells)
      index = cells - 1;
    slot = (first / 2) * cells + index;
    if (!cell_known[slot]) begin
      f1 = pair_sum(first, (index + 0.25) * cell_width);
      f2 = pair_sum(first, (index + 0.75) * cell_width);
      cell_slope[slot] = (f2 - f1) / (0.5 * cell_width);
      cell_at[slot] = f1 - 0.25 * cell_width * cell_slope[slot];
      cell_known[slot] = 1'b1;
    end
    return cell_at[slot] + cell_slope[slot] * (u - index * cell_width);
  endfunction

  always @(posedge ck8) begin : launch
    real now;
    now = $realtime;
    if (!gridded) begin
      grid = now + period + phase_ps + neighbour_phase;
      gridded = 1'b1;
    end
    last_rise = now;
    // the odd line's next edge starts from this period's falling crossing, launched periods_odd earlier;
    // the moves depend only on the crossing's instant, so the earlier one is read from the neighbours' sum
    shift_odd = -pair_crosstalk(2, now + clock_high - periods_odd * period) / slope_fall;
    assert (!$isunknown(pair)) else $error("serialiser bits unknown");
    fold(now);
    launch_bit(pair[0], now + period + phase_ps, launch_rise_even, launch_fall_even);
    launch_bit(pair[1], now + period + phase_ps, launch_rise_odd, launch_fall_odd);
    launches++;
  end

  // both slicers' sampling instants arrive in time order
  function automatic real input_at(input real t);
    real sum;
    fold(t);
    sum = old_at * $exp(-(t - old_time) / tau);
    for (int k = oldest; k < head; k++)
      sum += sign(rising[k % TRANSITIONS]) * response(rising[k % TRANSITIONS], t - instant[k % TRANSITIONS]);
    return sum;
  endfunction

  // the even line's next edge starts from the next rising crossing, launched periods_even earlier
  always @(negedge ck8) begin : falling
    real coming;
    if (gridded) begin
      coming = last_rise + period;
      shift_even = -pair_crosstalk(2, coming - periods_even * period) / slope_rise;
    end
  end

  always @(posedge sample_even) begin : even
    real now;
    now = $realtime;
    v_even = input_at(now) + pair_crosstalk(0, now);
  end

  always @(posedge sample_odd) begin : odd
    real now;
    now = $realtime;
    v_odd = input_at(now) + pair_crosstalk(0, now);
  end

endmodule
