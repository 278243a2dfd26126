module gait_eye_train #(
  parameter int RUNS = 8,
  parameter int MIN_WINDOW = 4,
  parameter int FINE_SPAN = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        stop,
  input  logic        start_coarse,
  input  logic        start_fine,
  input  logic [7:0]  settle_words,
  input  logic [7:0]  dwell_words,
  input  logic [7:0]  confirm_words,
  input  logic signed [7:0] odd_offset,

  // checker and decoder, one word a cycle
  input  logic [4:0]  even_errors,
  input  logic [4:0]  odd_errors,
  input  logic        locked,
  input  logic        transition,
  input  logic [3:0]  violations,
  input  logic        aligned,

  // register overrides
  input  logic        force_even,
  input  logic        force_odd,
  input  logic [6:0]  force_code_even,
  input  logic [6:0]  force_code_odd,

  output logic [6:0]  code_even,
  output logic [6:0]  code_odd,
  output logic        check_restart,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [6:0]  window_even_low,
  output logic [6:0]  window_even_high,
  output logic [6:0]  window_odd_low,
  output logic [6:0]  window_odd_high,
  output logic [6:0]  fine_even_low,
  output logic [6:0]  fine_even_high,
  output logic [6:0]  fine_odd_low,
  output logic [6:0]  fine_odd_high,

  // one result a dwell, for the registers and testbenches
  output logic        trace_valid,
  output logic [2:0]  trace_kind,
  output logic        trace_line,
  output logic [6:0]  trace_code_even,
  output logic [6:0]  trace_code_odd,
  output logic [15:0] trace_even_errors,
  output logic [15:0] trace_odd_errors,
  output logic [15:0] trace_violations
);

  localparam logic [2:0] KIND_SWEEP = 3'd0;
  localparam logic [2:0] KIND_FINE = 3'd1;
  localparam logic [2:0] KIND_CONFIRM = 3'd2;
  localparam logic [2:0] KIND_PAIR = 3'd3;
  localparam logic [2:0] KIND_EDGE = 3'd4;
  localparam int EDGE_TRIES = 4;
  localparam int RUN_BITS = $clog2(RUNS + 1);
  localparam int INDEX_BITS = $clog2(RUNS);

  function automatic logic [6:0] clamp_code(input logic signed [8:0] value);
    if (value < 0)
      clamp_code = 7'd0;
    else if (value > 9'sd127)
      clamp_code = 7'd127;
    else
      clamp_code = value[6:0];
  endfunction

  function automatic logic [6:0] odd_for(input logic [6:0] code, input logic signed [7:0] offset);
    odd_for = clamp_code($signed({2'b00, code}) + {offset[7], offset});
  endfunction

  function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high);
    middle = 7'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  function automatic logic [6:0] larger(input logic [6:0] edge_code, input int shift, input logic [6:0] centre);
    logic signed [8:0] moved;
    moved = $signed({2'b00, edge_code}) + 9'(shift);
    larger = moved > $signed({2'b00, centre}) ? clamp_code(moved) : centre;
  endfunction

  function automatic logic [6:0] smaller(input logic [6:0] edge_code, input int shift, input logic [6:0] centre);
    logic signed [8:0] moved;
    moved = $signed({2'b00, edge_code}) + 9'(shift);
    smaller = moved < $signed({2'b00, centre}) ? clamp_code(moved) : centre;
  endfunction

  function automatic logic [4:0] count_bits(input logic [3:0] bits);
    count_bits = 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3]);
  endfunction

  // live codes step towards their targets by one code a word
  logic [6:0] target_even, target_odd;
  logic [6:0] goal_even, goal_odd;
  logic       arrived;

  assign goal_even = force_even ? force_code_even : target_even;
  assign goal_odd = force_odd ? force_code_odd : target_odd;
  assign arrived = code_even == target_even && code_odd == target_odd;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_even <= 7'd0;
      code_odd <= 7'd0;
    end else begin
      if (code_even < goal_even)
        code_even <= code_even + 7'd1;
      else if (code_even > goal_even)
        code_even <= code_even - 7'd1;
      if (code_odd < goal_odd)
        code_odd <= code_odd + 7'd1;
      else if (code_odd > goal_odd)
        code_odd <= code_odd - 7'd1;
    end

  typedef enum logic [3:0] {
    IDLE, MOVE, SETTLE, DWELL, JUDGE, PICK, FINE_NEXT, FINE_END
  } state_t;

  typedef enum logic [3:0] {
    PHASE_SWEEP, PHASE_CENTRE, PHASE_DOWN, PHASE_UP, PHASE_CONFIRM,
    PHASE_FINE_UP, PHASE_FINE_DOWN, PHASE_EDGE_HIGH, PHASE_EDGE_LOW,
    PHASE_FINE_CENTRE, PHASE_FINAL
  } phase_t;

  state_t state;
  phase_t phase;

  logic [7:0]  timer;
  logic        reseed;
  logic [15:0] sum_even, sum_odd, sum_violations;
  logic        seen_transition, all_locked;

  logic pass_even, pass_odd, pass_fine;
  assign pass_even = sum_even == 16'd0 && all_locked;
  assign pass_odd = sum_odd == 16'd0 && all_locked;

  logic       long_dwell;
  logic [7:0] dwell_length;
  assign long_dwell = phase == PHASE_CONFIRM || phase == PHASE_FINAL || phase == PHASE_EDGE_HIGH ||
                      phase == PHASE_EDGE_LOW;
  assign dwell_length = long_dwell ? confirm_words : dwell_words;

  logic [15:0] dwell_bits;
  assign dwell_bits = 16'(dwell_length) * 16'd20;
  assign pass_fine = sum_violations == 16'd0;

  // first pass: runs of passing even codes, a dwell at every code with the
  // checker seeded at each
  logic [6:0]          sweep_code;
  logic                pass_last;
  logic [6:0]          open_code;
  logic [6:0]          run_low [RUNS];
  logic [6:0]          run_high [RUNS];
  logic [RUN_BITS-1:0] runs;
  logic [RUNS-1:0]     rejected;

  // choice of the even run
  logic [RUN_BITS-1:0]   index;
  logic [INDEX_BITS-1:0] chosen;
  logic                  have_run;
  logic [7:0]            best_distance;

  // second pass from the chosen centre, the checker seeded there only
  logic [6:0] pair_code, pair_centre;
  logic [6:0] even_low, even_high, odd_low, odd_high;
  logic       even_open, odd_open;

  // fine pass on one line at a time
  logic       fine_line;
  logic [6:0] fine_limit;
  logic       fine_clean;
  logic [6:0] fine_last;
  logic       found_high, found_low;
  logic [1:0] edge_tries;
  logic [6:0] centre_even, centre_odd;

  logic [6:0] fine_centre, fine_low_edge, fine_high_edge, fine_code;
  assign fine_centre = fine_line ? centre_odd : centre_even;
  assign fine_low_edge = fine_line ? window_odd_low : window_even_low;
  assign fine_high_edge = fine_line ? window_odd_high : window_even_high;
  assign fine_code = fine_line ? target_odd : target_even;

  function automatic logic whole(input logic [6:0] low, input logic [6:0] high);
    whole = low != 7'd0 && high != 7'd127 && high - low + 7'd1 >= 7'(MIN_WINDOW);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= PHASE_SWEEP;
      target_even <= 7'd0;
      target_odd <= 7'd0;
      timer <= '0;
      reseed <= 1'b0;
      check_restart <= 1'b0;
      sum_even <= '0;
      sum_odd <= '0;
      sum_violations <= '0;
      seen_transition <= 1'b0;
      all_locked <= 1'b0;
      sweep_code <= '0;
      pass_last <= 1'b0;
      open_code <= '0;
      for (int i = 0; i < RUNS; i++) begin
        run_low[i] <= '0;
        run_high[i] <= '0;
      end
      runs <= '0;
      rejected <= '0;
      index <= '0;
      chosen <= '0;
      have_run <= 1'b0;
      best_distance <= '0;
      pair_code <= '0;
      pair_centre <= '0;
      even_low <= '0;
      even_high <= '0;
      odd_low <= '0;
      odd_high <= '0;
      even_open <= 1'b0;
      odd_open <= 1'b0;
      fine_line <= 1'b0;
      fine_limit <= '0;
      fine_clean <= 1'b0;
      fine_last <= '0;
      found_high <= 1'b0;
      found_low <= 1'b0;
      edge_tries <= '0;
      centre_even <= '0;
      centre_odd <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      window_even_low <= '0;
      window_even_high <= '0;
      window_odd_low <= '0;
      window_odd_high <= '0;
      fine_even_low <= '0;
      fine_even_high <= '0;
      fine_odd_low <= '0;
      fine_odd_high <= '0;
      trace_valid <= 1'b0;
      trace_kind <= '0;
      trace_line <= 1'b0;
      trace_code_even <= '0;
      trace_code_odd <= '0;
      trace_even_errors <= '0;
      trace_odd_errors <= '0;
      trace_violations <= '0;
    end else begin
      trace_valid <= 1'b0;
      check_restart <= 1'b0;

      if (stop) begin
        state <= IDLE;
        done <= 1'b0;
        fail <= 1'b0;
      end else case (state)
        // forced codes stand in for training
        IDLE:
          if ((start_coarse || start_fine) && force_even && force_odd) begin
            done <= 1'b1;
            fail <= 1'b0;
          end else if (start_coarse) begin
            done <= 1'b0;
            fail <= 1'b0;
            phase <= PHASE_SWEEP;
            reseed <= 1'b1;
            sweep_code <= 7'd0;
            target_even <= 7'd0;
            target_odd <= odd_for(7'd0, odd_offset);
            pass_last <= 1'b0;
            runs <= '0;
            rejected <= '0;
            state <= MOVE;
          end else if (start_fine) begin
            done <= 1'b0;
            fail <= 1'b0;
            reseed <= 1'b0;
            fine_line <= 1'b0;
            fine_even_low <= window_even_low;
            fine_even_high <= window_even_high;
            fine_odd_low <= window_odd_low;
            fine_odd_high <= window_odd_high;
            phase <= PHASE_FINE_UP;
            state <= FINE_NEXT;
          end

        MOVE:
          if (arrived) begin
            timer <= '0;
            check_restart <= reseed;
            state <= SETTLE;
          end

        SETTLE:
          if (timer >= settle_words) begin
            timer <= '0;
            sum_even <= '0;
            sum_odd <= '0;
            sum_violations <= '0;
            seen_transition <= 1'b0;
            all_locked <= 1'b1;
            state <= DWELL;
          end else
            timer <= timer + 8'd1;

        // a word without lock counts every bit as an error
        DWELL:
          if (timer >= dwell_length) begin
            timer <= '0;
            trace_valid <= 1'b1;
            case (phase)
              PHASE_SWEEP: trace_kind <= KIND_SWEEP;
              PHASE_FINE_UP, PHASE_FINE_DOWN: trace_kind <= KIND_FINE;
              PHASE_EDGE_HIGH, PHASE_EDGE_LOW: trace_kind <= KIND_EDGE;
              PHASE_CONFIRM, PHASE_FINAL: trace_kind <= KIND_CONFIRM;
              default: trace_kind <= KIND_PAIR;
            endcase
            trace_line <= fine_line;
            trace_code_even <= code_even;
            trace_code_odd <= code_odd;
            trace_even_errors <= sum_even;
            trace_odd_errors <= sum_odd;
            trace_violations <= sum_violations;

            // a dwell whose even bits never change fails on every bit
            if (!seen_transition) begin
              sum_even <= dwell_bits;
              sum_odd <= dwell_bits;
              trace_even_errors <= dwell_bits;
              trace_odd_errors <= dwell_bits;
            end
            state <= JUDGE;
          end else begin
            timer <= timer + 8'd1;
            sum_even <= sum_even + (locked ? 16'(even_errors) : 16'd20);
            sum_odd <= sum_odd + (locked ? 16'(odd_errors) : 16'd20);
            sum_violations <= sum_violations + (aligned ? 16'(count_bits(violations)) : 16'd4);
            seen_transition <= seen_transition | transition;
            all_locked <= all_locked & locked;
          end

        JUDGE:
          case (phase)
            PHASE_SWEEP: begin
              pass_last <= pass_even;
              if (pass_even && !pass_last)
                open_code <= sweep_code;

              // a run closes at its first failing code or at the last code
              if (runs < RUN_BITS'(RUNS)) begin
                if (pass_last && !pass_even) begin
                  run_low[INDEX_BITS'(runs)] <= open_code;
                  run_high[INDEX_BITS'(runs)] <= sweep_code - 7'd1;
                  runs <= runs + 1'b1;
                end else if (pass_even && sweep_code == 7'd127) begin
                  run_low[INDEX_BITS'(runs)] <= pass_last ? open_code : sweep_code;
                  run_high[INDEX_BITS'(runs)] <= 7'd127;
                  runs <= runs + 1'b1;
                end
              end

              if (sweep_code == 7'd127) begin
                index <= '0;
                have_run <= 1'b0;
                best_distance <= 8'hff;
                state <= PICK;
              end else begin
                sweep_code <= sweep_code + 7'd1;
                target_even <= sweep_code + 7'd1;
                target_odd <= odd_for(sweep_code + 7'd1, odd_offset);
                state <= MOVE;
              end
            end

            // both lines must pass where the checker is seeded
            PHASE_CENTRE:
              if (!(pass_even && pass_odd) || pair_code == 7'd0)
                reject();
              else begin
                even_low <= pair_code;
                even_high <= pair_code;
                odd_low <= pair_code;
                odd_high <= pair_code;
                even_open <= 1'b1;
                odd_open <= 1'b1;
                reseed <= 1'b0;
                phase <= PHASE_DOWN;
                step_pair(pair_code - 7'd1);
              end

            // outwards from the centre until both lines have failed; a line
            // still passing at a range end has no whole window
            PHASE_DOWN: begin
              if (even_open && pass_even)
                even_low <= pair_code;
              if (odd_open && pass_odd)
                odd_low <= pair_code;
              even_open <= even_open && pass_even;
              odd_open <= odd_open && pass_odd;
              if (!(even_open && pass_even) && !(odd_open && pass_odd)) begin
                if (pair_centre == 7'd127)
                  reject();
                else begin
                  even_open <= 1'b1;
                  odd_open <= 1'b1;
                  phase <= PHASE_UP;
                  step_pair(pair_centre + 7'd1);
                end
              end else if (pair_code == 7'd0)
                reject();
              else
                step_pair(pair_code - 7'd1);
            end

            PHASE_UP: begin
              if (even_open && pass_even)
                even_high <= pair_code;
              if (odd_open && pass_odd)
                odd_high <= pair_code;
              even_open <= even_open && pass_even;
              odd_open <= odd_open && pass_odd;
              if (!(even_open && pass_even) && !(odd_open && pass_odd)) begin
                if (even_high - even_low + 7'd1 < 7'(MIN_WINDOW) || odd_high - odd_low + 7'd1 < 7'(MIN_WINDOW))
                  reject();
                else begin
                  // the sweep has ended and the centres are reached one step at a time
                  window_even_low <= even_low;
                  window_even_high <= even_high;
                  window_odd_low <= odd_for(odd_low, odd_offset);
                  window_odd_high <= odd_for(odd_high, odd_offset);
                  centre_even <= middle(even_low, even_high);
                  centre_odd <= odd_for(middle(odd_low, odd_high), odd_offset);
                  target_even <= middle(even_low, even_high);
                  target_odd <= odd_for(middle(odd_low, odd_high), odd_offset);
                  reseed <= 1'b1;
                  phase <= PHASE_CONFIRM;
                  state <= MOVE;
                end
              end else if (pair_code == 7'd127)
                reject();
              else
                step_pair(pair_code + 7'd1);
            end

            // a dwell at the final codes, seeded there, confirms the pair
            PHASE_CONFIRM: begin
              done <= pass_even && pass_odd;
              fail <= !(pass_even && pass_odd);
              state <= IDLE;
            end

            // a found edge is the last clean code before the first violation,
            // confirmed below
            PHASE_FINE_UP, PHASE_FINE_DOWN: begin
              if (pass_fine) begin
                fine_clean <= 1'b1;
                fine_last <= fine_code;
              end
              if (!pass_fine && fine_clean) begin
                edge_tries <= '0;
                if (phase == PHASE_FINE_UP)
                  phase <= PHASE_EDGE_HIGH;
                else
                  phase <= PHASE_EDGE_LOW;
                move_fine(fine_last);
              end else if (!pass_fine || fine_code == fine_limit) begin
                if (phase == PHASE_FINE_UP)
                  end_high(1'b0, fine_code);
                else
                  end_low(1'b0, fine_code);
                state <= FINE_NEXT;
              end else
                move_fine(phase == PHASE_FINE_UP ? fine_code + 7'd1 : fine_code - 7'd1);
            end

            // long dwells at the edge and then inwards, one code at a time
            // and never past the centre, until one is clean
            PHASE_EDGE_HIGH, PHASE_EDGE_LOW:
              if (pass_fine || edge_tries == 2'(EDGE_TRIES - 1) || fine_code == fine_centre) begin
                if (phase == PHASE_EDGE_HIGH)
                  end_high(pass_fine, fine_code);
                else
                  end_low(pass_fine, fine_code);
                state <= FINE_NEXT;
              end else begin
                edge_tries <= edge_tries + 2'd1;
                move_fine(phase == PHASE_EDGE_HIGH ? fine_code - 7'd1 : fine_code + 7'd1);
              end

            default: begin
              done <= pass_fine;
              fail <= !pass_fine;
              state <= IDLE;
            end
          endcase

        // the whole even run nearest the middle that is not yet rejected
        PICK:
          if (index == runs) begin
            if (!have_run) begin
              fail <= 1'b1;
              state <= IDLE;
            end else begin
              pair_centre <= middle(run_low[chosen], run_high[chosen]);
              pair_code <= middle(run_low[chosen], run_high[chosen]);
              target_even <= middle(run_low[chosen], run_high[chosen]);
              target_odd <= odd_for(middle(run_low[chosen], run_high[chosen]), odd_offset);
              reseed <= 1'b1;
              phase <= PHASE_CENTRE;
              state <= MOVE;
            end
          end else begin
            logic [7:0] twice_centre, distance;
            twice_centre = {1'b0, run_low[INDEX_BITS'(index)]} + {1'b0, run_high[INDEX_BITS'(index)]};
            distance = twice_centre > 8'd127 ? twice_centre - 8'd127 : 8'd127 - twice_centre;
            if (!rejected[INDEX_BITS'(index)] &&
                whole(run_low[INDEX_BITS'(index)], run_high[INDEX_BITS'(index)]) &&
                distance < best_distance) begin
              have_run <= 1'b1;
              best_distance <= distance;
              chosen <= INDEX_BITS'(index);
            end
            index <= index + 1'b1;
          end

        // fine pass: from inside each coarse edge outwards to the first
        // violation, on one line while the other holds its centre
        FINE_NEXT:
          case (phase)
            PHASE_FINE_UP: begin
              target_even <= centre_even;
              target_odd <= centre_odd;
              fine_clean <= 1'b0;
              if (fine_line)
                target_odd <= larger(fine_high_edge, -FINE_SPAN, fine_centre);
              else
                target_even <= larger(fine_high_edge, -FINE_SPAN, fine_centre);
              fine_limit <= clamp_code($signed({2'b00, fine_high_edge}) + 9'(FINE_SPAN));
              state <= MOVE;
            end
            PHASE_FINE_DOWN: begin
              fine_clean <= 1'b0;
              if (fine_line)
                target_odd <= smaller(fine_low_edge, FINE_SPAN, fine_centre);
              else
                target_even <= smaller(fine_low_edge, FINE_SPAN, fine_centre);
              fine_limit <= clamp_code($signed({2'b00, fine_low_edge}) - 9'(FINE_SPAN));
              state <= MOVE;
            end
            default: begin
              // the coarse centre stays unless both edges were found
              logic [6:0] low, high, centre;
              low = fine_line ? fine_odd_low : fine_even_low;
              high = fine_line ? fine_odd_high : fine_even_high;
              centre = found_high && found_low ? middle(low, high) : fine_centre;
              if (fine_line) begin
                centre_odd <= centre;
                target_odd <= centre;
              end else begin
                centre_even <= centre;
                target_even <= centre;
              end
              state <= FINE_END;
            end
          endcase

        FINE_END:
          if (arrived) begin
            if (!fine_line) begin
              fine_line <= 1'b1;
              phase <= PHASE_FINE_UP;
              state <= FINE_NEXT;
            end else begin
              phase <= PHASE_FINAL;
              timer <= '0;
              state <= SETTLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end

  task automatic step_pair(input logic [6:0] code);
    pair_code <= code;
    target_even <= code;
    target_odd <= odd_for(code, odd_offset);
    state <= MOVE;
  endtask

  task automatic move_fine(input logic [6:0] code);
    if (fine_line)
      target_odd <= code;
    else
      target_even <= code;
    state <= MOVE;
  endtask

  task automatic end_high(input logic found, input logic [6:0] code);
    found_high <= found;
    if (fine_line)
      fine_odd_high <= code;
    else
      fine_even_high <= code;
    phase <= PHASE_FINE_DOWN;
  endtask

  task automatic end_low(input logic found, input logic [6:0] code);
    found_low <= found;
    if (fine_line)
      fine_odd_low <= code;
    else
      fine_even_low <= code;
    phase <= PHASE_FINE_CENTRE;
  endtask

  task automatic reject();
    rejected[chosen] <= 1'b1;
    index <= '0;
    have_run <= 1'b0;
    best_distance <= 8'hff;
    state <= PICK;
  endtask

  assign busy = state != IDLE;

endmodule
