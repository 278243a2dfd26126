`timescale 1ps / 1fs

// behavioural stand-in for the analog lane, used by the unit benches of the
// control logic only: a rectangular eye, a linear delay line, a slicer offset
module gait_standin_lane #(
  parameter real STEP_PS = 1.1,
  parameter real BASE_PS = 20.0,
  parameter real EYE_PS = 40.0,
  parameter int DIVIDER_PHASE = 0
) (
  input  logic       start,
  output logic       ck2t,
  input  logic [7:0] tx_d,
  input  logic [6:0] code_even,
  input  logic [6:0] code_odd,
  input  logic [5:0] trim_even,
  input  logic [5:0] trim_odd,
  output logic       ck2r,
  output logic [3:0] rx_e,
  output logic [3:0] rx_o
);

  localparam real UI = 62.5;
  localparam int BITS = 4096;

  real phase_ps;
  real skew_ps;
  real offset_even_mv;
  real offset_odd_mv;
  int  seed;

  logic line [BITS];
  logic even_decision [4];
  logic odd_decision [4];
  int   quiet;

  initial begin
    if (!$value$plusargs("phase_ps=%f", phase_ps))
      phase_ps = 0.0;
    if (!$value$plusargs("skew_ps=%f", skew_ps))
      skew_ps = 0.0;
    if (!$value$plusargs("offset_even_mv=%f", offset_even_mv))
      offset_even_mv = 0.0;
    if (!$value$plusargs("offset_odd_mv=%f", offset_odd_mv))
      offset_odd_mv = 0.0;
    seed = 1;
    for (int i = 0; i < BITS; i++)
      line[i] = 1'b0;
    quiet = 1000;
    ck2t = 1'b0;
    ck2r = 1'b0;
    rx_e = '0;
    rx_o = '0;
  end

  // transmit: eight bits a 2 GHz cycle, bit n at the slicer from n UI + phase
  initial begin
    #40;
    forever begin
      ck2t = 1'b1;
      #250;
      ck2t = 1'b0;
      #250;
    end
  end

  int tx_cycle = 0;
  always @(posedge ck2t) begin
    logic changed;
    changed = 1'b0;
    for (int j = 0; j < 8; j++) begin
      int n;
      n = 8 * (tx_cycle + 2) + j;
      if (tx_d[j] != line[(n + BITS - 1) % BITS])
        changed = 1'b1;
      line[n % BITS] = tx_d[j];
    end
    quiet = changed ? 0 : quiet + 1;
    tx_cycle++;
  end

  function automatic real trim_mv(input logic [5:0] trim);
    trim_mv = (trim[5] ? 1.0 : -1.0) * 2.4 * trim[4:0];
  endfunction

  // a sample inside the eye takes its bit; outside it is a coin toss
  function automatic logic decide(input real t, input real offset_mv, input logic [5:0] trim);
    real position;
    int  n;
    logic bit_value;
    n = $rtoi((t - phase_ps) / UI);
    position = t - phase_ps - n * UI;
    bit_value = line[n % BITS];
    if (quiet > 40)
      decide = offset_mv + trim_mv(trim) < 0.0;
    else if (position >= (UI - EYE_PS) / 2.0 && position <= (UI + EYE_PS) / 2.0)
      decide = bit_value;
    else
      decide = 1'($urandom(seed)) ^ bit_value;
    seed = seed + 1;
  endfunction

  // receive: even samples on ck, odd on ckb, ck2r from every fourth even edge
  initial begin
    int  k;
    real t_even, t_odd;
    k = 40;
    forever begin
      t_even = 125.0 * k + BASE_PS + STEP_PS * code_even;
      if (t_even > $realtime)
        #(t_even - $realtime);
      even_decision[(k + DIVIDER_PHASE) % 4] = decide(t_even, offset_even_mv, trim_even);
      t_odd = 125.0 * k + UI + BASE_PS + STEP_PS * code_odd + skew_ps;
      if (t_odd > $realtime)
        #(t_odd - $realtime);
      odd_decision[(k + DIVIDER_PHASE) % 4] = decide(t_odd, offset_odd_mv, trim_odd);
      if ((k + DIVIDER_PHASE) % 4 == 3)
        fork
          begin
            logic [3:0] even_word, odd_word;
            for (int i = 0; i < 4; i++) begin
              even_word[i] = even_decision[i];
              odd_word[i] = odd_decision[i];
            end
            #20;
            ck2r = 1'b1;
            #30;
            rx_e = even_word;
            rx_o = odd_word;
            #220;
            ck2r = 1'b0;
          end
        join_none
      k++;
    end
  end

endmodule
