module gait_rx_fifo (
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic [35:0] wdata,
  input  logic        wen,

  input  logic        rclk,
  input  logic        rrst_n,
  input  logic        start,
  output logic [35:0] rdata,
  output logic        rvalid,
  output logic        overflow,
  output logic        underflow,
  output logic [3:0]  level,
  output logic        filled
);

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] gray);
    logic [3:0] value;
    value[3] = gray[3];
    for (int b = 2; b >= 0; b--)
      value[b] = value[b + 1] ^ gray[b];
    return value;
  endfunction

  logic [35:0] memory [8];

  // write side, from the marker on
  logic [3:0] write_pointer;
  logic [3:0] write_gray;

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else if (wen) begin
      write_pointer <= write_pointer + 4'd1;
      write_gray <= to_gray(write_pointer + 4'd1);
    end

  always_ff @(posedge wclk)
    if (wen)
      memory[write_pointer[2:0]] <= wdata;

  // read side
  logic [3:0] read_pointer;
  logic [3:0] write_gray_first;
  logic [3:0] write_gray_read;
  logic [3:0] available;

  assign available = from_gray(write_gray_read) - read_pointer;

  // the start waits on this, not on the registered level, because one more
  // edge of start latency leaves two words of marker stagger at overflow
  assign filled = available != 4'd0;

  // available lags the writes by the synchroniser, more than two and at most
  // three words, so a level of 5 or more means a word may have been written
  // over before it was read; both flags hold until reset
  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      read_pointer <= '0;
      write_gray_first <= '0;
      write_gray_read <= '0;
      overflow <= 1'b0;
      underflow <= 1'b0;
      rvalid <= 1'b0;
      rdata <= '0;
      level <= '0;
    end else begin
      write_gray_first <= write_gray;
      write_gray_read <= write_gray_first;
      level <= available;

      if (available >= 4'd5)
        overflow <= 1'b1;

      // before start the read pointer stays on the marker, the first word
      // written, so lanes started on one edge read their markers together
      rvalid <= 1'b0;
      if (start && available == 4'd0)
        underflow <= 1'b1;
      else if (start) begin
        rdata <= memory[read_pointer[2:0]];
        rvalid <= 1'b1;
        read_pointer <= read_pointer + 4'd1;
      end
    end

endmodule
