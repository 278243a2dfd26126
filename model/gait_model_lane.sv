`timescale 1ps/1fs

// one lane's analog part, both dies: forwarded clock, serialiser, channel, clock path,
// slicers, retiming, divider and deserialisers
module gait_model_lane #(
  parameter PARAMS = "",
  parameter real PHASE_PS = 0.0,
  parameter real SKEW_PS = 0.0,
  parameter int DIVIDER_PHASE = 0,
  parameter real OFFSET_MV = 0.0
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

  real phase_ps, skew_ps, offset_mv, sample_ps;
  logic [1:0] divider_phase;

  logic ck8;
  logic [1:0] pair;
  logic sample_even, sample_odd;
  real v_even, v_odd, lag, shift_even, shift_odd;
  logic cke, cko, decision_even, decision_odd;
  logic retimed_even, retimed_odd, ckr, ck4;

  // plusargs override the parameters for every lane of a bench
  initial begin
    int phase;
    phase_ps = PHASE_PS;
    skew_ps = SKEW_PS;
    offset_mv = OFFSET_MV;
    sample_ps = 0.0;
    phase = DIVIDER_PHASE;
    void'($value$plusargs("gait_phase_ps=%f", phase_ps));
    void'($value$plusargs("gait_skew_ps=%f", skew_ps));
    void'($value$plusargs("gait_offset_mv=%f", offset_mv));
    void'($value$plusargs("gait_sample_ps=%f", sample_ps));
    void'($value$plusargs("gait_divider_phase=%d", phase));
    assert (phase >= 0 && phase <= 3) else $fatal(1, "divider start phase %0d", phase);
    assert (phase_ps > -1000.0 && phase_ps < 1000.0) else $fatal(1, "eye phase offset %f ps", phase_ps);
    assert (skew_ps > -62.5 && skew_ps < 62.5) else $fatal(1, "ck to ckb skew %f ps", skew_ps);
    assert (sample_ps > -100.0 && sample_ps < 100.0) else $fatal(1, "sampling offset %f ps", sample_ps);
    assert (offset_mv > -500.0 && offset_mv < 500.0) else $fatal(1, "slicer offset %f mV", offset_mv);
    divider_phase = phase[1:0];
  end

  // transmit die
  gait_model_clock #(.PARAMS(PARAMS)) clock (.start(start), .ck8(ck8));
  gait_model_serialiser serialiser (.ck8(ck8), .tx_d(tx_d), .ck2t(ck2t), .pair(pair));

  // package and coupling network
  gait_model_channel #(.PARAMS(PARAMS)) channel (
    .ck8(ck8), .pair(pair), .phase_ps(phase_ps), .sample_even(sample_even), .sample_odd(sample_odd),
    .v_even(v_even), .v_odd(v_odd), .shift_even(shift_even), .shift_odd(shift_odd));
  gait_model_bias #(.PARAMS(PARAMS)) bias (.ck8(ck8), .trim_even(trim_even), .trim_odd(trim_odd), .lag(lag));

  // clock path
  gait_model_delay_line #(.PARAMS(PARAMS), .ODD(1'b0)) line_even (.ck8(ck8), .code(code_even), .skew_ps(sample_ps + shift_even), .ck(cke));
  gait_model_delay_line #(.PARAMS(PARAMS), .ODD(1'b1)) line_odd (.ck8(ck8), .code(code_odd), .skew_ps(skew_ps + sample_ps + shift_odd), .ck(cko));

  // slicers
  gait_model_slicer #(.PARAMS(PARAMS), .TRIP_TABLE("trip_even_mv"), .OWN_OFFSET("offset_even_mv")) slicer_even (
    .ck(cke), .trim(trim_even), .v(v_even), .lag(lag), .offset_mv(offset_mv), .sample(sample_even), .q(decision_even));
  gait_model_slicer #(.PARAMS(PARAMS), .TRIP_TABLE("trip_odd_mv"), .OWN_OFFSET("offset_odd_mv")) slicer_odd (
    .ck(cko), .trim(trim_odd), .v(v_odd), .lag(lag), .offset_mv(offset_mv), .sample(sample_odd), .q(decision_odd));

  // retiming, divider and deserialisers
  gait_model_retime #(.PARAMS(PARAMS)) retime (
    .de(decision_even), .do_(decision_odd), .cke(cke), .cko(cko), .qe(retimed_even), .qo(retimed_odd), .ckr(ckr));
  gait_model_rx_div #(.PARAMS(PARAMS)) divider (.ckr(ckr), .start_phase(divider_phase), .ck4(ck4), .ck2(ck2r));
  gait_model_deser4 #(.PARAMS(PARAMS)) deser_even (.d(retimed_even), .ck4(ck4), .ck2(ck2r), .q(rx_e));
  gait_model_deser4 #(.PARAMS(PARAMS)) deser_odd (.d(retimed_odd), .ck4(ck4), .ck2(ck2r), .q(rx_o));

endmodule
