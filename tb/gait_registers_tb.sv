module gait_registers_tb;

  import gait_bench_check::*;

  localparam int LANES = 16;

  logic                clk;
  logic                rst_n;
  logic [7:0]          addr;
  logic [31:0]         wdata;
  logic                we;
  logic [31:0]         rdata;
  logic [LANES*7-1:0]  lane_code_even;
  logic [LANES*7-1:0]  lane_code_odd;
  logic [LANES*6-1:0]  lane_trim_even;
  logic [LANES*6-1:0]  lane_trim_odd;
  logic [LANES*8-1:0]  lane_status;
  logic [LANES*28-1:0] lane_window;
  logic [LANES-1:0]    lane_error;
  logic [31:0]         link_status;
  logic [LANES-1:0]    force_code;
  logic [LANES*7-1:0]  force_code_even;
  logic [LANES*7-1:0]  force_code_odd;
  logic [LANES-1:0]    force_trim;
  logic [LANES*6-1:0]  force_trim_even;
  logic [LANES*6-1:0]  force_trim_odd;
  logic [6:0]          odd_offset;
  logic [15:0]         cal_wait;

  gait_registers dut (.*);

  always #5 clk = ~clk;

  task automatic write(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk);
    addr = where;
    wdata = value;
    we = 1;
    @(negedge clk);
    we = 0;
  endtask

  task automatic expect_read(input logic [7:0] where, input logic [31:0] value, input string name);
    @(negedge clk);
    addr = where;
    we = 0;
    @(negedge clk);
    fail_if(rdata !== value, $sformatf("%s at %h: read %h, expected %h", name, where, rdata, value));
  endtask

  function automatic logic [7:0] lane_addr(input int l, input int r);
    return 8'h80 | 8'(8 * l + r);
  endfunction

  logic [6:0]  even;
  logic [6:0]  odd;
  logic [5:0]  trim_e;
  logic [5:0]  trim_o;

  initial begin
    clk = 0;
    rst_n = 0;
    addr = '0;
    wdata = '0;
    we = 0;
    random_state = 32'h3c6ef372;
    lane_error = '0;
    link_status = 32'h0005_0a03;
    for (int l = 0; l < LANES; l++) begin
      lane_code_even[7*l +: 7] = 7'(3 * l + 1);
      lane_code_odd[7*l +: 7] = 7'(5 * l + 40);
      lane_trim_even[6*l +: 6] = 6'(l + 33);
      lane_trim_odd[6*l +: 6] = 6'(2 * l);
      lane_status[8*l +: 8] = 8'(l * 16 + 7);
      lane_window[28*l +: 28] = {7'(l + 100), 7'(l + 60), 7'(l + 90), 7'(l + 20)};
    end
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (3) @(negedge clk);

    // defaults
    expect_read(8'h00, 32'h0005_0a03, "link status");
    expect_read(8'h01, 32'd0, "odd offset");
    expect_read(8'h02, 32'd96, "calibration wait");
    expect_read(8'h03, 32'd0, "code force");
    expect_read(8'h04, 32'd0, "trim force");
    expect_read(8'h05, 32'd0, "unused");
    for (int l = 0; l < LANES; l++) begin
      expect_read(lane_addr(l, 4), 32'h4040, "forced codes");
      expect_read(lane_addr(l, 5), 32'h0, "forced trims");
      expect_read(lane_addr(l, 6), 32'h0, "unused lane register");
    end
    if (odd_offset !== 7'd0 || cal_wait !== 16'd96 || force_code !== '0 || force_trim !== '0 ||
        force_code_even !== {LANES{7'd64}} || force_code_odd !== {LANES{7'd64}} ||
        force_trim_even !== '0 || force_trim_odd !== '0)
      fail("outputs after reset");
    else
      passed++;

    // lane values through the synchronisers
    for (int l = 0; l < LANES; l++) begin
      expect_read(lane_addr(l, 0), {8'd0, 8'(l * 16 + 7), 1'b0, 7'(5 * l + 40), 1'b0, 7'(3 * l + 1)},
                  $sformatf("lane %0d codes and status", l));
      expect_read(lane_addr(l, 1), {18'd0, 6'(2 * l), 2'd0, 6'(l + 33)}, $sformatf("lane %0d trims", l));
      expect_read(lane_addr(l, 2), {1'b0, 7'(l + 100), 1'b0, 7'(l + 60), 1'b0, 7'(l + 90), 1'b0, 7'(l + 20)},
                  $sformatf("lane %0d window", l));
    end

    // writes to the global registers, and none through read-only ones
    write(8'h01, 32'hffff_ff05);
    write(8'h02, 32'h0001_0200);
    write(8'h03, 32'h1234_a5c3);
    write(8'h04, 32'h0000_5a0f);
    write(8'h00, 32'hdead_beef);
    write(lane_addr(3, 0), 32'hffff_ffff);
    expect_read(8'h01, 32'h05, "odd offset");
    expect_read(8'h02, 32'h0200, "calibration wait");
    expect_read(8'h03, 32'ha5c3, "code force");
    expect_read(8'h04, 32'h5a0f, "trim force");
    expect_read(8'h00, 32'h0005_0a03, "link status after a write");
    expect_read(lane_addr(3, 0), {8'd0, 8'(3 * 16 + 7), 1'b0, 7'(55), 1'b0, 7'(10)}, "lane 3 after a write");
    fail_if(odd_offset !== 7'd5 || cal_wait !== 16'h0200 || force_code !== 16'ha5c3 || force_trim !== 16'h5a0f,
            "global outputs after writes");

    // forced values, different in every lane
    for (int l = 0; l < LANES; l++) begin
      write(lane_addr(l, 4), {17'd0, 7'(127 - l), 1'b0, 7'(l * 7)});
      write(lane_addr(l, 5), {18'd0, 6'(63 - l), 2'd0, 6'(l + 17)});
    end
    for (int l = 0; l < LANES; l++) begin
      expect_read(lane_addr(l, 4), {17'd0, 7'(127 - l), 1'b0, 7'(l * 7)}, $sformatf("lane %0d forced codes", l));
      expect_read(lane_addr(l, 5), {18'd0, 6'(63 - l), 2'd0, 6'(l + 17)}, $sformatf("lane %0d forced trims", l));
      if (force_code_even[7*l +: 7] !== 7'(l * 7) || force_code_odd[7*l +: 7] !== 7'(127 - l) ||
          force_trim_even[6*l +: 6] !== 6'(l + 17) || force_trim_odd[6*l +: 6] !== 6'(63 - l))
        fail($sformatf("lane %0d forced outputs", l));
      else
        passed++;
    end

    // error counts: lane l sees l + 1 errors, one toggle a word
    for (int n = 0; n < LANES; n++) begin
      @(negedge clk);
      for (int l = 0; l < LANES; l++)
        if (n <= l)
          lane_error[l] = !lane_error[l];
    end
    repeat (4) @(negedge clk);
    for (int l = 0; l < LANES; l++)
      expect_read(lane_addr(l, 3), 32'(l + 1), $sformatf("lane %0d errors", l));
    write(lane_addr(6, 3), 32'd0);
    expect_read(lane_addr(6, 3), 32'd0, "lane 6 errors cleared");
    expect_read(lane_addr(7, 3), 32'd8, "lane 7 errors beside a clear");

    // the count holds at its top
    for (int n = 0; n < 65540; n++) begin
      @(negedge clk);
      lane_error[9] = !lane_error[9];
    end
    repeat (4) @(negedge clk);
    expect_read(lane_addr(9, 3), 32'hffff, "lane 9 errors at the top");

    report("registers");
  end

endmodule
