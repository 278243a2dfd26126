module gait_top #(
  parameter int LANES = 16,
  parameter int IDLE_WORDS = 768,
  parameter int PRBS_WORDS = 4608,
  parameter int COMMA_WORDS = 256,
  parameter int ENCODED_WORDS = 1792
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // analog lanes
  input  logic                   ck2t,
  output logic [LANES-1:0][7:0]  tx_d,
  input  logic [LANES-1:0]       ck2r,
  input  logic [LANES-1:0][3:0]  rx_e,
  input  logic [LANES-1:0][3:0]  rx_o,
  output logic [LANES-1:0][6:0]  code_even,
  output logic [LANES-1:0][6:0]  code_odd,
  output logic [LANES-1:0][5:0]  trim_even,
  output logic [LANES-1:0][5:0]  trim_odd,

  // sideband between the dies
  input  logic                   ready_in,
  output logic                   ready_out,

  // user words
  input  logic [LANES-1:0][31:0] tx_data,
  input  logic [LANES-1:0][3:0]  tx_k,
  output logic                   tx_ready,
  output logic [LANES-1:0][31:0] rx_data,
  output logic [LANES-1:0][3:0]  rx_k,
  output logic                   rx_valid,
  output logic                   link_up,
  output logic [7:0]             status,

  // registers
  input  logic [7:0]             reg_addr,
  input  logic [31:0]            reg_wdata,
  input  logic                   reg_we,
  output logic [31:0]            reg_rdata
);

  logic [2:0]       tx_step;
  logic [2:0]       rx_step;
  logic             fifo_start;
  logic [3:0]       step;
  logic [3:0]       fault;
  logic [LANES-1:0] fault_lanes;
  logic [LANES-1:0] stopped;
  logic [7:0]       retries;

  logic [LANES-1:0] settled, cal_done, trim_fail, train_done, train_fail;
  logic [LANES-1:0] aligned, fine_done, fine_fail, marker_seen;
  logic [LANES-1:0] lane_valid, overflow, underflow, error_toggle, fifo_filled;
  logic [LANES-1:0][7:0]  lane_status;
  logic [LANES-1:0][27:0] lane_window;

  logic [LANES-1:0]       force_code, force_trim;
  logic [LANES*7-1:0]     force_code_even, force_code_odd;
  logic [LANES*6-1:0]     force_trim_even, force_trim_odd;
  logic [6:0]             odd_offset;
  logic [15:0]            cal_wait;

  gait_sequencer #(
    .LANES(LANES),
    .IDLE_WORDS(IDLE_WORDS),
    .PRBS_WORDS(PRBS_WORDS),
    .COMMA_WORDS(COMMA_WORDS),
    .ENCODED_WORDS(ENCODED_WORDS)
  ) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .ready_in(ready_in),
    .tx_step(tx_step),
    .tx_ready(tx_ready),
    .rx_step(rx_step),
    .lane_settled(settled),
    .lane_cal_done(cal_done),
    .lane_trim_fail(trim_fail),
    .lane_train_done(train_done),
    .lane_train_fail(train_fail),
    .lane_aligned(aligned),
    .lane_fine_done(fine_done),
    .lane_fine_fail(fine_fail),
    .lane_marker(marker_seen),
    .lane_fifo_filled(fifo_filled),
    .ready_out(ready_out),
    .fifo_start(fifo_start),
    .link_up(link_up),
    .step(step),
    .fault(fault),
    .fault_lanes(fault_lanes),
    .stopped(stopped),
    .retries(retries)
  );

  for (genvar l = 0; l < LANES; l++) begin : lane
    gait_lane lane (
      .clk(clk),
      .rst_n(rst_n),
      .ck2t(ck2t),
      .tx_step(tx_step),
      .tx_data(tx_data[l]),
      .tx_k(tx_k[l]),
      .tx_d(tx_d[l]),
      .ck2r(ck2r[l]),
      .rx_e(rx_e[l]),
      .rx_o(rx_o[l]),
      .rx_step(rx_step),
      .code_even(code_even[l]),
      .code_odd(code_odd[l]),
      .trim_even(trim_even[l]),
      .trim_odd(trim_odd[l]),
      .clk_rx(),
      .cal_wait(cal_wait),
      .odd_offset(odd_offset),
      .force_code(force_code[l]),
      .force_code_even(force_code_even[7*l +: 7]),
      .force_code_odd(force_code_odd[7*l +: 7]),
      .force_trim(force_trim[l]),
      .force_trim_even(force_trim_even[6*l +: 6]),
      .force_trim_odd(force_trim_odd[6*l +: 6]),
      .settled(settled[l]),
      .cal_done(cal_done[l]),
      .trim_fail(trim_fail[l]),
      .train_done(train_done[l]),
      .train_fail(train_fail[l]),
      .aligned(aligned[l]),
      .fine_done(fine_done[l]),
      .fine_fail(fine_fail[l]),
      .marker_seen(marker_seen[l]),
      .status(lane_status[l]),
      .window(lane_window[l]),
      .error_toggle(error_toggle[l]),
      .fifo_start(fifo_start),
      .fifo_filled(fifo_filled[l]),
      .rx_data(rx_data[l]),
      .rx_k(rx_k[l]),
      .rx_valid(lane_valid[l]),
      .fifo_overflow(overflow[l]),
      .fifo_underflow(underflow[l]),
      .trace_valid(),
      .trace_kind(),
      .trace_line(),
      .trace_code_even(),
      .trace_code_odd(),
      .trace_even_errors(),
      .trace_odd_errors(),
      .trace_violations()
    );
  end

  // a stopped lane has no marker, so it is left out of the valid flag
  assign rx_valid = fifo_start && &(lane_valid | stopped);
  assign status = {fault, step};

  gait_registers #(.LANES(LANES)) registers (
    .clk(clk),
    .rst_n(rst_n),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .we(reg_we),
    .rdata(reg_rdata),
    .lane_code_even(code_even),
    .lane_code_odd(code_odd),
    .lane_trim_even(trim_even),
    .lane_trim_odd(trim_odd),
    .lane_status(lane_status),
    .lane_window(lane_window),
    .lane_error(error_toggle),
    .link_status(32'({retries, fault_lanes, fault, step})),
    .force_code(force_code),
    .force_code_even(force_code_even),
    .force_code_odd(force_code_odd),
    .force_trim(force_trim),
    .force_trim_even(force_trim_even),
    .force_trim_odd(force_trim_odd),
    .odd_offset(odd_offset),
    .cal_wait(cal_wait)
  );

endmodule
