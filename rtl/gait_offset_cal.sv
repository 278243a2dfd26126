module gait_offset_cal #(
  parameter int COUNT_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        stop,
  input  logic        start,
  input  logic [15:0] wait_words,
  input  logic [39:0] word,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic        busy,
  output logic        done,
  output logic        fail_even,
  output logic        fail_odd
);

  // the search runs on a level from 0 to 63, where 32 is no trim and each
  // step up raises the trip point by one trim step
  function automatic logic [5:0] to_trim(input logic [5:0] level);
    if (level[5])
      to_trim = {1'b1, level[4:0]};
    else if (level == 6'd0)
      to_trim = {1'b0, 5'd31};
    else
      to_trim = {1'b0, 5'd0 - level[4:0]};
  endfunction

  function automatic logic at_end(input logic [5:0] level);
    at_end = level == 6'd63 || level <= 6'd1;
  endfunction

  function automatic logic [4:0] ones(input logic [19:0] bits);
    ones = '0;
    for (int i = 0; i < 20; i++)
      ones = ones + 5'(bits[i]);
  endfunction

  logic [19:0] even_bits, odd_bits;

  always_comb
    for (int i = 0; i < 20; i++) begin
      even_bits[i] = word[2*i];
      odd_bits[i] = word[2*i + 1];
    end

  typedef enum logic [1:0] {IDLE, WAIT, COUNT} state_t;

  localparam int COUNT_BITS = $clog2(COUNT_WORDS * 20 + 1);
  localparam int HALF = COUNT_WORDS * 10;

  state_t                state;
  logic [5:0]            level_even, level_odd;
  logic [2:0]            bit_index;
  logic [15:0]           timer;
  logic [COUNT_BITS-1:0] ones_even, ones_odd;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      level_even <= 6'd32;
      level_odd <= 6'd32;
      bit_index <= '0;
      timer <= '0;
      ones_even <= '0;
      ones_odd <= '0;
      done <= 1'b0;
      fail_even <= 1'b0;
      fail_odd <= 1'b0;
    end else if (stop) begin
      state <= IDLE;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            level_even <= 6'd32;
            level_odd <= 6'd32;
            bit_index <= 3'd5;
            timer <= '0;
            done <= 1'b0;
            fail_even <= 1'b0;
            fail_odd <= 1'b0;
            state <= WAIT;
          end

        // vb and the coupled input settle after every trim change
        WAIT:
          if (timer >= wait_words) begin
            timer <= '0;
            ones_even <= '0;
            ones_odd <= '0;
            state <= COUNT;
          end else
            timer <= timer + 16'd1;

        COUNT:
          if (timer == 16'(COUNT_WORDS)) begin
            // mostly ones means the input sits above the trip point, so keep the bit
            logic [5:0] next_even, next_odd;
            next_even = level_even;
            next_odd = level_odd;
            if (ones_even <= COUNT_BITS'(HALF))
              next_even[bit_index] = 1'b0;
            if (ones_odd <= COUNT_BITS'(HALF))
              next_odd[bit_index] = 1'b0;
            timer <= '0;
            if (bit_index == 3'd0) begin
              level_even <= next_even;
              level_odd <= next_odd;
              done <= 1'b1;
              fail_even <= at_end(next_even);
              fail_odd <= at_end(next_odd);
              state <= IDLE;
            end else begin
              next_even[bit_index - 3'd1] = 1'b1;
              next_odd[bit_index - 3'd1] = 1'b1;
              level_even <= next_even;
              level_odd <= next_odd;
              bit_index <= bit_index - 3'd1;
              state <= WAIT;
            end
          end else begin
            ones_even <= ones_even + COUNT_BITS'(ones(even_bits));
            ones_odd <= ones_odd + COUNT_BITS'(ones(odd_bits));
            timer <= timer + 16'd1;
          end

        default:
          state <= IDLE;
      endcase
    end

  assign busy = state != IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_even <= 6'd0;
      trim_odd <= 6'd0;
    end else begin
      trim_even <= to_trim(level_even);
      trim_odd <= to_trim(level_odd);
    end

endmodule
