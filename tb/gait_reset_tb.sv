`timescale 1ps / 1ps

module gait_reset_tb;

  localparam int LANES = 16;

  logic                   clk, rst_n, ck2t;
  logic [LANES-1:0]       ck2r;
  logic [LANES-1:0][3:0]  rx_e, rx_o;
  logic [LANES-1:0][7:0]  tx_d;
  logic [LANES-1:0][6:0]  code_even, code_odd;
  logic [LANES-1:0][5:0]  trim_even, trim_odd;
  logic                   ready_in, ready_out;
  logic [LANES-1:0][31:0] tx_data, rx_data;
  logic [LANES-1:0][3:0]  tx_k, rx_k;
  logic                   tx_ready, rx_valid, link_up;
  logic [7:0]             status;
  logic [7:0]             reg_addr;
  logic [31:0]            reg_wdata, reg_rdata;
  logic                   reg_we;

  gait_top dut (.*);

  // every output, in one vector
  localparam int OUTPUT_BITS = LANES * (8 + 7 + 7 + 6 + 6 + 32 + 4) + 1 + 1 + 1 + 1 + 8 + 32;

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {tx_d, code_even, code_odd, trim_even, trim_odd, rx_data, rx_k,
                    ready_out, tx_ready, rx_valid, link_up, status, reg_rdata};

  always #1250 clk = ~clk;
  always #250 ck2t = ~ck2t;

  // each lane's 2 GHz clock at its own phase
  for (genvar l = 0; l < LANES; l++) begin : receive_clock
    initial begin
      ck2r[l] = 1'b0;
      #(37 * l);
      forever #250 ck2r[l] = ~ck2r[l];
    end
  end

  int unknown, checks;

  task automatic check(input string when);
    int count;
    count = 0;
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz)
        count++;
    if (count > 0)
      $display("reset: %0d output bits unknown %s", count, when);
    unknown += count;
    checks++;
  endtask

  initial begin
    clk = 1'b0;
    ck2t = 1'b0;
    rst_n = 1'b0;
    rx_e = '0;
    rx_o = '0;
    ready_in = 1'b0;
    tx_data = '0;
    tx_k = '0;
    reg_addr = '0;
    reg_wdata = '0;
    reg_we = 1'b0;
    unknown = 0;
    checks = 0;

    // in reset, with every clock running
    #20000;
    check("in reset");

    // out of reset, after the synchronisers and the first words
    rst_n = 1'b1;
    #50000;
    check("50 ns after reset");

    for (int a = 0; a < 256; a += 8) begin
      @(negedge clk);
      reg_addr = 8'(a);
      @(negedge clk);
      check($sformatf("reading register %0d", a));
    end

    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
