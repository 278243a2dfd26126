module gait_rx_fifo_tb;

  import gait_bench_check::*;

  localparam int LANES = 5;
  localparam int WALKING = 4;
  localparam int WORDS = 5500;
  localparam logic [35:0] MARKER = {4'hf, 32'h7c7c7cbc};


  logic        rclk;
  logic        rst_n;
  logic        start;
  logic        wclk [LANES];
  logic [35:0] wdata [LANES];
  logic        wen [LANES];
  logic [35:0] rdata [LANES];
  logic        rvalid [LANES];
  logic        overflow [LANES];
  logic        underflow [LANES];
  logic [3:0]  level [LANES];
  logic        filled [LANES];
  logic        filled_before [LANES];

  bit  writing;
  bit  stop_writing [LANES];
  int  walk;
  int  walked;
  longint marker_time;
  int  walk_least;
  int  walk_most;
  bit  walked_late;

  // write clock phases against rclk in ps; lane 4 walks a whole word late, a whole word early and back
  function automatic int phase_of(input int l);
    case (l)
      0: return 30;
      1: return 2480;
      2: return 700;
      3: return 1610;
      default: return 1250;
    endcase
  endfunction

  // lane skew of the marker in ps
  function automatic int skew_of(input int l);
    case (l)
      0: return 0;
      1: return 150;
      2: return 900;
      3: return 2300;
      default: return 400;
    endcase
  endfunction

  initial begin
    rclk = 0;
    forever #1250 rclk = ~rclk;
  end

  int index [LANES];

  for (genvar l = 0; l < LANES; l++) begin : lane
    logic write_rst_n;

    gait_rx_fifo fifo (
      .wclk(wclk[l]),
      .wrst_n(write_rst_n),
      .wdata(wdata[l]),
      .wen(wen[l]),
      .rclk(rclk),
      .rrst_n(rst_n),
      .start(start),
      .rdata(rdata[l]),
      .rvalid(rvalid[l]),
      .overflow(overflow[l]),
      .underflow(underflow[l]),
      .level(level[l]),
      .filled(filled[l])
    );

    always @(posedge rclk)
      filled_before[l] <= filled[l];

    // the walking lane stretches or shortens each half period by 1 ps
    initial begin
      wclk[l] = 0;
      repeat (phase_of(l)) #1;
      forever begin
        #1249;
        if (walked < walk_least)
          walk_least = walked;
        if (walked > walk_most)
          walk_most = walked;
        if (l != WALKING || walk == 0)
          #1;
        else if (walk > 0) begin
          #2;
          walked++;
        end else
          walked--;
        wclk[l] = ~wclk[l];
      end
    end

    // words from the marker on, numbered after it
    always @(negedge wclk[l]) begin
      write_rst_n <= rst_n;
      if (writing && !stop_writing[l] && $time >= marker_time + longint'(skew_of(l))) begin
        wen[l] = 1;
        wdata[l] = index[l] == 0 ? MARKER : {4'h0, 32'(index[l])};
        index[l]++;
      end else
        wen[l] = 0;
    end
  end

  // the sequencer's start: every marker seen, which leaves about four words in each FIFO
  int  expected [LANES];
  int  started_at;
  int  least_level;
  int  most_level;
  bit  all_half;
  bit  markers_together;

  task automatic reset_all();
    rst_n = 0;
    start = 0;
    writing = 0;
    for (int l = 0; l < LANES; l++) begin
      stop_writing[l] = 0;
      expected[l] = -1;
      index[l] = 0;
    end
    repeat (4) @(negedge rclk);
    rst_n = 1;
    repeat (4) @(negedge rclk);
  endtask

  task automatic check_reads(input int cycle);
    for (int l = 0; l < LANES; l++) begin
      if (rvalid[l] !== 1'b1) begin
        fail($sformatf("lane %0d: no word at cycle %0d", l, cycle));
        continue;
      end
      if (expected[l] < 0) begin
        fail_if(rdata[l] !== MARKER, $sformatf("lane %0d: first word %h, not the marker", l, rdata[l]));
      end else if (rdata[l] !== {4'h0, 32'(expected[l])})
        fail($sformatf("lane %0d: word %h, expected %0d", l, rdata[l], expected[l]));
      else
        passed++;
      expected[l] = expected[l] < 0 ? 1 : expected[l] + 1;
      if (int'(level[l]) < least_level)
        least_level = int'(level[l]);
      if (int'(level[l]) > most_level)
        most_level = int'(level[l]);
    end
  endtask

  int cycle;
  int rising;

  initial begin
    walk = 0;
    walked = 0;
    walked_late = 0;
    walk_least = 0;
    walk_most = 0;
    for (int l = 0; l < LANES; l++) begin
      wen[l] = 0;
      wdata[l] = '0;
    end

    // start at half full, then walk lane 4
    reset_all();
    marker_time = $time + 5000;
    writing = 1;
    started_at = -1;
    least_level = 99;
    most_level = -1;
    for (cycle = 0; cycle < WORDS; cycle++) begin
      @(negedge rclk);
      for (int l = 0; l < LANES; l++)
        fail_if(filled_before[l] !== (level[l] != 4'd0),
                $sformatf("lane %0d: filled %b one edge before level %0d", l, filled_before[l], level[l]));
      if (start) begin
        if (cycle == started_at + 1) begin
          markers_together = 1;
          for (int l = 0; l < LANES; l++)
            if (rvalid[l] !== 1'b1 || rdata[l] !== MARKER)
              markers_together = 0;
          fail_if(!markers_together, "the lanes did not read their markers on one edge");
        end
        check_reads(cycle);
      end else begin
        all_half = 1;
        for (int l = 0; l < LANES; l++)
          if (level[l] < 4'd1)
            all_half = 0;
        if (all_half) begin
          for (int l = 0; l < LANES; l++)
            if (level[l] > 4'd2)
              fail($sformatf("lane %0d: level %0d at start", l, level[l]));
          start = 1;
          started_at = cycle;
        end
      end
      if (cycle == 200)
        walk = 1;
      if (walk > 0 && walked >= 2500 && !walked_late) begin
        walked_late = 1;
        walk = -1;
      end
      if (walk < 0 && walked <= -2500)
        walk = 1;
      if (walk > 0 && walked >= 0 && walked_late && cycle > 200 + 1300)
        walk = 0;
    end
    fail_if(started_at < 0 || started_at > 12, $sformatf("start at cycle %0d", started_at));
    fail_if(walk != 0 || walked != 0 || walk_least > -2500 || walk_most < 2500,
            $sformatf("lane %0d walked from %0d to %0d ps and ended at %0d, still walking %0d", WALKING,
                      walk_least, walk_most, walked, walk));
    for (int l = 0; l < LANES; l++)
      fail_if(overflow[l] !== 1'b0 || underflow[l] !== 1'b0,
              $sformatf("lane %0d: overflow %b underflow %b after start", l, overflow[l], underflow[l]));
    fail_if(least_level < 2 || most_level > 6,
            $sformatf("level from %0d to %0d after start", least_level, most_level));
    $display("levels after start from %0d to %0d, start at cycle %0d, lane %0d walked from %0d to %0d ps",
             least_level, most_level, started_at, WALKING, walk_least, walk_most);

    // no start: the writes run into a full FIFO
    reset_all();
    marker_time = $time;
    writing = 1;
    repeat (20) @(negedge rclk);
    for (int l = 0; l < LANES; l++)
      fail_if(overflow[l] !== 1'b1 || underflow[l] !== 1'b0,
              $sformatf("lane %0d without start: overflow %b underflow %b", l, overflow[l],
                        underflow[l]));

    // writes stop after start: the FIFO runs dry
    reset_all();
    marker_time = $time;
    writing = 1;
    repeat (6) @(negedge rclk);
    start = 1;
    repeat (3) @(negedge rclk);
    stop_writing[2] = 1;
    repeat (10) @(negedge rclk);
    for (int l = 0; l < LANES; l++)
      fail_if(underflow[l] !== (l == 2) || overflow[l] !== 1'b0,
              $sformatf("lane %0d, writes stopped in lane 2: overflow %b underflow %b", l, overflow[l],
                        underflow[l]));

    report("fifo");
  end

endmodule
