`timescale 1ps / 1fs

// sixteen lanes into gait_top around sixteen lane models, whose receive
// dividers start in the four phases in turn; the codes and trims of one
// lane's training are forced into every lane, and the schedule is short
module gait_link_bench;

  localparam int LANES = 16;
  localparam int IDLE_WORDS = 64;
  localparam int PRBS_WORDS = 128;
  localparam int COMMA_WORDS = 256;
  localparam int ENCODED_WORDS = 128;

  string out_path;
  real   limit_ns;
  int    data_words;

  logic clk_b, rst_a_n, rst_b_n, start;
  logic ready_a, ready_b;

  logic [LANES-1:0]       ck2r;
  logic [LANES-1:0][3:0]  rx_e, rx_o;
  logic [LANES-1:0][6:0]  code_even, code_odd;
  logic [LANES-1:0][5:0]  trim_even, trim_odd;

  // lane models and die a: one lane's transmit half drives every model, so
  // a lane that slips a word shows as a different count
  gait_bench_lanes #(
    .LANES(LANES),
    .IDLE_WORDS(IDLE_WORDS),
    .PRBS_WORDS(PRBS_WORDS),
    .COMMA_WORDS(COMMA_WORDS),
    .ENCODED_WORDS(ENCODED_WORDS)
  ) lanes (.prbs_only(1'b0), .*);

  // receive die
  logic [LANES-1:0][31:0] rx_data;
  logic [LANES-1:0][3:0]  rx_k;
  logic                   rx_valid, link_up;
  logic [7:0]             status;

  logic [7:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;

  gait_top #(
    .IDLE_WORDS(IDLE_WORDS),
    .PRBS_WORDS(PRBS_WORDS),
    .COMMA_WORDS(COMMA_WORDS),
    .ENCODED_WORDS(ENCODED_WORDS)
  ) die_b (
    .clk(clk_b),
    .rst_n(rst_b_n),
    .ck2t(1'b0),
    .tx_d(),
    .ck2r(ck2r),
    .rx_e(rx_e),
    .rx_o(rx_o),
    .code_even(code_even),
    .code_odd(code_odd),
    .trim_even(trim_even),
    .trim_odd(trim_odd),
    .ready_in(ready_a),
    .ready_out(ready_b),
    .tx_data('0),
    .tx_k('0),
    .tx_ready(),
    .rx_data(rx_data),
    .rx_k(rx_k),
    .rx_valid(rx_valid),
    .link_up(link_up),
    .status(status),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata()
  );

  // every lane's word must carry the same count in the same cycle, and
  // the count goes up by one a word after the marker
  int          words, misaligned, lanes_wrong;
  logic [31:0] expected;

  always @(posedge clk_b)
    if (rx_valid && link_up && (words > 0 || rx_k[0] === 4'b0000)) begin
      logic wrong;
      wrong = 1'b0;
      for (int l = 0; l < LANES; l++) begin
        if (rx_k[l] !== 4'b0000)
          lanes_wrong++;
        if (rx_data[l] !== rx_data[0])
          wrong = 1'b1;
      end
      if (words > 0 && rx_data[0] !== expected)
        wrong = 1'b1;
      if (wrong)
        misaligned++;
      expected = rx_data[0] + 32'd1;
      words++;
    end

  // each lane's FIFO flags, and the core edge on which its level first
  // showed the marker
  int               core_words;
  int               marker_word [LANES];
  logic [LANES-1:0] overflow_seen, underflow_seen;

  always @(posedge clk_b)
    if (rst_b_n === 1'b1) begin
      core_words++;
      for (int l = 0; l < LANES; l++) begin
        if (marker_word[l] < 0 && die_b.fifo_filled[l] === 1'b1)
          marker_word[l] = core_words;
        if (die_b.overflow[l] === 1'b1)
          overflow_seen[l] = 1'b1;
        if (die_b.underflow[l] === 1'b1)
          underflow_seen[l] = 1'b1;
      end
    end

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_b);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_b);
    reg_we = 1'b0;
  endtask

  int code_even_forced, code_odd_forced, trim_even_forced, trim_odd_forced;

  initial begin
    int file;
    words = 0;
    misaligned = 0;
    lanes_wrong = 0;
    rst_a_n = 1'b0;
    rst_b_n = 1'b0;
    start = 1'b0;
    core_words = 0;
    overflow_seen = '0;
    underflow_seen = '0;
    for (int l = 0; l < LANES; l++)
      marker_word[l] = -1;

    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "gait_link_bench: +out=FILE missing");
    if (!$value$plusargs("limit_ns=%f", limit_ns))
      limit_ns = 40000.0;
    if (!$value$plusargs("data_words=%d", data_words))
      data_words = 32;
    if (!$value$plusargs("code_even=%d", code_even_forced) || !$value$plusargs("code_odd=%d", code_odd_forced) ||
        !$value$plusargs("trim_even=%d", trim_even_forced) || !$value$plusargs("trim_odd=%d", trim_odd_forced))
      $fatal(1, "gait_link_bench: +code_even, +code_odd, +trim_even and +trim_odd are needed");
    reg_addr = '0;
    reg_wdata = '0;
    reg_we = 1'b0;

    #1000;
    start = 1'b1;
    #20000;
    rst_b_n = 1'b1;

    // forced codes and trims, written while the sequencer holds after reset
    for (int l = 0; l < LANES; l++) begin
      write_register(8'h80 | 8'(l << 3) | 8'd4, {17'd0, 7'(code_odd_forced), 1'b0, 7'(code_even_forced)});
      write_register(8'h80 | 8'(l << 3) | 8'd5, {18'd0, 6'(trim_odd_forced), 2'd0, 6'(trim_even_forced)});
    end
    write_register(8'h03, 32'hffff);
    write_register(8'h04, 32'hffff);
    rst_a_n = 1'b1;

    fork
      wait (words >= data_words);
      #(limit_ns * 1000.0);
    join_any
    disable fork;

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "gait_link_bench: cannot open %s", out_path);
    $fdisplay(file, "link_up %0d", link_up === 1'b1);
    $fdisplay(file, "status %0d", status);
    $fdisplay(file, "fault_lanes %0d", die_b.fault_lanes);
    $fdisplay(file, "words %0d", words);
    $fdisplay(file, "misaligned %0d", misaligned);
    $fdisplay(file, "lanes_wrong %0d", lanes_wrong);
    for (int l = 0; l < LANES; l++)
      $fdisplay(file, "lane %0d %0d %0d %0d %0d", l, code_even[l], code_odd[l], trim_even[l], trim_odd[l]);
    begin : flags
      int first, last, flagged;
      first = marker_word[0];
      last = marker_word[0];
      flagged = 0;
      for (int l = 0; l < LANES; l++) begin
        $fdisplay(file, "fifo %0d %0d %0d %0d %0d", l, lanes.delay_bytes[l], marker_word[l], overflow_seen[l],
                  underflow_seen[l]);
        if (marker_word[l] < first)
          first = marker_word[l];
        if (marker_word[l] > last)
          last = marker_word[l];
        if (overflow_seen[l] || underflow_seen[l])
          flagged++;
      end
      $fdisplay(file, "fifo_flags %0d", flagged);
      if (first >= 0)
        $fdisplay(file, "marker_spread %0d", last - first);
    end
    $fclose(file);
    $display("gait_link_bench: link_up %0d, %0d words, %0d misaligned", link_up === 1'b1, words, misaligned);
    $finish;
  end

endmodule
