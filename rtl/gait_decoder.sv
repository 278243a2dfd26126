module gait_decoder #(
  parameter int LOCK_COUNT = 4
) (
  input  logic        clk_rx,
  input  logic        rst_n,
  input  logic [39:0] word_raw,
  input  logic        align_enable,
  output logic        aligned,
  output logic [5:0]  offset,
  output logic [31:0] data,
  output logic [3:0]  k,
  output logic [3:0]  code_error,
  output logic [3:0]  disparity_error,
  output logic        marker,
  output logic [39:0] word_aligned
);

  // K28.5 with a, the first bit on the line, in bit 0
  localparam logic [9:0] COMMA_NEGATIVE = 10'b0101111100;
  localparam logic [9:0] COMMA_POSITIVE = 10'b1010000011;
  localparam logic [7:0] K28_5 = 8'hbc;
  localparam logic [7:0] K28_3 = 8'h7c;
  localparam int COUNT_WIDTH = $clog2(LOCK_COUNT + 1);

  // comma search over the 40 offsets of two words
  logic [39:0] previous;
  logic [79:0] window;
  logic        found;
  logic [5:0]  found_offset;

  assign window = {word_raw, previous};

  always_comb begin
    found = 1'b0;
    found_offset = '0;
    for (int s = 39; s >= 0; s--)
      if (window[s +: 10] == COMMA_NEGATIVE || window[s +: 10] == COMMA_POSITIVE) begin
        found = 1'b1;
        found_offset = 6'(s);
      end
  end

  // lock after LOCK_COUNT words in a row with the comma at one offset,
  // searched again at each rising edge of align_enable
  logic                   enable_last;
  logic                   search;
  logic [5:0]             candidate;
  logic [COUNT_WIDTH-1:0] count;
  logic                   locked;
  logic                   fresh;

  assign search = align_enable && !enable_last;

  always_ff @(posedge clk_rx or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      enable_last <= 1'b0;
      candidate <= '0;
      count <= '0;
      locked <= 1'b0;
      fresh <= 1'b0;
      aligned <= 1'b0;
      offset <= '0;
      word_aligned <= '0;
    end else begin
      previous <= word_raw;
      enable_last <= align_enable;
      word_aligned <= window[{1'b0, offset} +: 40];

      // word_aligned takes the new offset one edge after the lock and data
      // two edges after it, so aligned rises with the first word decoded there
      fresh <= locked && !search;
      aligned <= fresh && !search;

      if (search) begin
        locked <= 1'b0;
        count <= '0;
      end else if (align_enable && !locked) begin
        if (found && (found_offset == candidate || count == '0)) begin
          candidate <= found_offset;
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(LOCK_COUNT - 1)) begin
            locked <= 1'b1;
            offset <= found_offset;
          end
        end else if (found) begin
          candidate <= found_offset;
          count <= COUNT_WIDTH'(1);
        end else
          count <= '0;
      end
    end

  // 5b/6b codes as printed (abcdei, a in the msb), both forms
  function automatic logic [5:0] six_decode(input logic [5:0] six);
    case (six)
      6'b011000, 6'b100111: six_decode = {1'b1, 5'd0};
      6'b011101, 6'b100010: six_decode = {1'b1, 5'd1};
      6'b010010, 6'b101101: six_decode = {1'b1, 5'd2};
      6'b110001:            six_decode = {1'b1, 5'd3};
      6'b001010, 6'b110101: six_decode = {1'b1, 5'd4};
      6'b101001:            six_decode = {1'b1, 5'd5};
      6'b011001:            six_decode = {1'b1, 5'd6};
      6'b000111, 6'b111000: six_decode = {1'b1, 5'd7};
      6'b000110, 6'b111001: six_decode = {1'b1, 5'd8};
      6'b100101:            six_decode = {1'b1, 5'd9};
      6'b010101:            six_decode = {1'b1, 5'd10};
      6'b110100:            six_decode = {1'b1, 5'd11};
      6'b001101:            six_decode = {1'b1, 5'd12};
      6'b101100:            six_decode = {1'b1, 5'd13};
      6'b011100:            six_decode = {1'b1, 5'd14};
      6'b010111, 6'b101000: six_decode = {1'b1, 5'd15};
      6'b011011, 6'b100100: six_decode = {1'b1, 5'd16};
      6'b100011:            six_decode = {1'b1, 5'd17};
      6'b010011:            six_decode = {1'b1, 5'd18};
      6'b110010:            six_decode = {1'b1, 5'd19};
      6'b001011:            six_decode = {1'b1, 5'd20};
      6'b101010:            six_decode = {1'b1, 5'd21};
      6'b011010:            six_decode = {1'b1, 5'd22};
      6'b000101, 6'b111010: six_decode = {1'b1, 5'd23};
      6'b001100, 6'b110011: six_decode = {1'b1, 5'd24};
      6'b100110:            six_decode = {1'b1, 5'd25};
      6'b010110:            six_decode = {1'b1, 5'd26};
      6'b001001, 6'b110110: six_decode = {1'b1, 5'd27};
      6'b001110:            six_decode = {1'b1, 5'd28};
      6'b010001, 6'b101110: six_decode = {1'b1, 5'd29};
      6'b011110, 6'b100001: six_decode = {1'b1, 5'd30};
      6'b010100, 6'b101011: six_decode = {1'b1, 5'd31};
      default:              six_decode = '0;
    endcase
  endfunction

  // 3b/4b codes as printed (fghj, f in the msb); 0000 and 1111 are the only invalid ones
  function automatic logic [2:0] four_decode(input logic [3:0] four);
    case (four)
      4'b1011, 4'b0100: four_decode = 3'd0;
      4'b1001:          four_decode = 3'd1;
      4'b0101:          four_decode = 3'd2;
      4'b1100, 4'b0011: four_decode = 3'd3;
      4'b1101, 4'b0010: four_decode = 3'd4;
      4'b1010:          four_decode = 3'd5;
      4'b0110:          four_decode = 3'd6;
      default:          four_decode = 3'd7;
    endcase
  endfunction

  function automatic logic [2:0] ones6(input logic [5:0] bits);
    ones6 = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]) + 3'(bits[4]) + 3'(bits[5]);
  endfunction

  function automatic logic [2:0] ones4(input logic [3:0] bits);
    ones4 = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
  endfunction

  // symbol decode, code check and running disparity
  logic        rd;
  logic        rd_known;
  logic        running;
  logic        known;
  logic [31:0] data_next;
  logic [3:0]  k_next;
  logic [3:0]  code_error_next;
  logic [3:0]  disparity_error_next;
  logic        marker_next;

  always_comb begin
    running = rd;
    known = rd_known;

    for (int i = 0; i < 4; i++) begin
      logic [5:0] six;
      logic [3:0] four;
      logic [3:0] column;
      logic [5:0] six_entry;
      logic [4:0] x;
      logic [2:0] six_ones;
      logic [2:0] four_ones;
      logic       k28;
      logic       k_alternate;
      logic       alternate;
      logic       primary;
      logic       ends_positive;
      logic       ends_negative;
      logic       valid;
      logic       six_wrong;
      logic       four_wrong;

      for (int b = 0; b < 6; b++)
        six[5 - b] = word_aligned[10*i + b];
      for (int b = 0; b < 4; b++)
        four[3 - b] = word_aligned[10*i + 6 + b];

      six_entry = six_decode(six);
      x = six_entry[4:0];
      six_ones = ones6(six);
      four_ones = ones4(four);
      k28 = six == 6'b001111 || six == 6'b110000;

      // K28 after 110000 takes the complement of the data column for its
      // neutral codes, so decode the complement there
      column = six == 6'b110000 ? ~four : four;
      alternate = column == 4'b0111 || column == 4'b1000;
      primary = column == 4'b1110 || column == 4'b0001;
      k_alternate = six_entry[5] && alternate && (x == 5'd23 || x == 5'd27 || x == 5'd29 || x == 5'd30);

      // sub-block pairs that no disparity can produce
      ends_positive = six_ones == 3'd4 || six == 6'b000111;
      ends_negative = six_ones == 3'd2 || six == 6'b111000;

      valid = four != 4'b0000 && four != 4'b1111;
      if (ends_positive && (four_ones == 3'd3 || four == 4'b1100))
        valid = 1'b0;
      if (ends_negative && (four_ones == 3'd1 || four == 4'b0011))
        valid = 1'b0;

      if (k28) begin
        if (primary)
          valid = 1'b0;
      end else if (six_entry[5]) begin
        if (alternate && !k_alternate &&
            !(four == 4'b0111 && (x == 5'd17 || x == 5'd18 || x == 5'd20)) &&
            !(four == 4'b1000 && (x == 5'd11 || x == 5'd13 || x == 5'd14)))
          valid = 1'b0;
        if ((four == 4'b1110 && (x == 5'd17 || x == 5'd18 || x == 5'd20)) ||
            (four == 4'b0001 && (x == 5'd11 || x == 5'd13 || x == 5'd14)))
          valid = 1'b0;
      end else
        valid = 1'b0;

      data_next[8*i +: 8] = {four_decode(column), k28 ? 5'd28 : x};
      k_next[i] = k28 || k_alternate;
      code_error_next[i] = !valid;

      // an unbalanced sub-block needs the opposite disparity ahead of it and
      // sets the disparity after it, and so do 111000, 000111, 1100 and 0011
      // (unknown on the first word at a new offset, so not checked until set)
      six_wrong = 1'b0;
      if (six_ones >= 3'd4 || six == 6'b111000)
        six_wrong = known && running;
      else if (six_ones <= 3'd2 || six == 6'b000111)
        six_wrong = known && !running;
      if (six_ones >= 3'd4 || six == 6'b000111)
        {known, running} = 2'b11;
      else if (six_ones <= 3'd2 || six == 6'b111000)
        {known, running} = 2'b10;

      four_wrong = 1'b0;
      if (four_ones >= 3'd3 || four == 4'b1100)
        four_wrong = known && running;
      else if (four_ones <= 3'd1 || four == 4'b0011)
        four_wrong = known && !running;
      if (four_ones >= 3'd3 || four == 4'b0011)
        {known, running} = 2'b11;
      else if (four_ones <= 3'd1 || four == 4'b1100)
        {known, running} = 2'b10;

      disparity_error_next[i] = six_wrong || four_wrong;
    end

    marker_next = fresh && k_next == 4'b1111 && code_error_next == 4'b0000 &&
                  data_next == {K28_3, K28_3, K28_3, K28_5};
  end

  always_ff @(posedge clk_rx or negedge rst_n)
    if (!rst_n) begin
      rd <= 1'b0;
      rd_known <= 1'b0;
      data <= '0;
      k <= '0;
      code_error <= '0;
      disparity_error <= '0;
      marker <= 1'b0;
    end else begin
      rd <= running;
      rd_known <= known && !(locked && !fresh);
      data <= data_next;
      k <= k_next;
      code_error <= code_error_next;
      disparity_error <= disparity_error_next;
      marker <= marker_next;
    end

endmodule
