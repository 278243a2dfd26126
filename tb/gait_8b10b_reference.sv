package gait_8b10b_reference;

  // each entry is {negative disparity form, positive disparity form},
  // bits as printed (abcdei, fghj) with a in the msb

  function automatic logic [11:0] six_table(input logic [4:0] x);
    case (x)
      5'd0:  six_table = 12'b100111_011000;
      5'd1:  six_table = 12'b011101_100010;
      5'd2:  six_table = 12'b101101_010010;
      5'd3:  six_table = 12'b110001_110001;
      5'd4:  six_table = 12'b110101_001010;
      5'd5:  six_table = 12'b101001_101001;
      5'd6:  six_table = 12'b011001_011001;
      5'd7:  six_table = 12'b111000_000111;
      5'd8:  six_table = 12'b111001_000110;
      5'd9:  six_table = 12'b100101_100101;
      5'd10: six_table = 12'b010101_010101;
      5'd11: six_table = 12'b110100_110100;
      5'd12: six_table = 12'b001101_001101;
      5'd13: six_table = 12'b101100_101100;
      5'd14: six_table = 12'b011100_011100;
      5'd15: six_table = 12'b010111_101000;
      5'd16: six_table = 12'b011011_100100;
      5'd17: six_table = 12'b100011_100011;
      5'd18: six_table = 12'b010011_010011;
      5'd19: six_table = 12'b110010_110010;
      5'd20: six_table = 12'b001011_001011;
      5'd21: six_table = 12'b101010_101010;
      5'd22: six_table = 12'b011010_011010;
      5'd23: six_table = 12'b111010_000101;
      5'd24: six_table = 12'b110011_001100;
      5'd25: six_table = 12'b100110_100110;
      5'd26: six_table = 12'b010110_010110;
      5'd27: six_table = 12'b110110_001001;
      5'd28: six_table = 12'b001110_001110;
      5'd29: six_table = 12'b101110_010001;
      5'd30: six_table = 12'b011110_100001;
      default: six_table = 12'b101011_010100;
    endcase
  endfunction

  // rows 0 to 6 are D.x.0 to D.x.6, 7 is D.x.P7 and 8 is D.x.A7
  function automatic logic [7:0] four_table(input int row);
    case (row)
      0: four_table = 8'b1011_0100;
      1: four_table = 8'b1001_1001;
      2: four_table = 8'b0101_0101;
      3: four_table = 8'b1100_0011;
      4: four_table = 8'b1101_0010;
      5: four_table = 8'b1010_1010;
      6: four_table = 8'b0110_0110;
      7: four_table = 8'b1110_0001;
      default: four_table = 8'b0111_1000;
    endcase
  endfunction

  function automatic logic [19:0] k_table(input logic [7:0] value);
    case (value)
      8'h1c: k_table = 20'b001111_0100_110000_1011;
      8'h3c: k_table = 20'b001111_1001_110000_0110;
      8'h5c: k_table = 20'b001111_0101_110000_1010;
      8'h7c: k_table = 20'b001111_0011_110000_1100;
      8'h9c: k_table = 20'b001111_0010_110000_1101;
      8'hbc: k_table = 20'b001111_1010_110000_0101;
      8'hdc: k_table = 20'b001111_0110_110000_1001;
      8'hfc: k_table = 20'b001111_1000_110000_0111;
      8'hf7: k_table = 20'b111010_1000_000101_0111;
      8'hfb: k_table = 20'b110110_1000_001001_0111;
      8'hfd: k_table = 20'b101110_1000_010001_0111;
      8'hfe: k_table = 20'b011110_1000_100001_0111;
      default: k_table = '0;
    endcase
  endfunction

  function automatic bit valid_k(input logic [7:0] value);
    return k_table(value) != '0;
  endfunction

  function automatic int ones(input logic [9:0] bits);
    int count;
    count = 0;
    for (int n = 0; n < 10; n++)
      count += int'(bits[n]);
    return count;
  endfunction

  // one byte at a time; positive is the running disparity, updated in place
  task automatic encode_byte(input logic [7:0] value, input bit control, inout bit positive,
                             output logic [9:0] symbol);
    logic [11:0] six_pair;
    logic [7:0]  four_pair;
    logic [19:0] k_pair;
    logic [5:0]  six;
    logic [3:0]  four;
    logic [4:0]  x;
    int          row;

    if (control && valid_k(value)) begin
      k_pair = k_table(value);
      symbol = positive ? k_pair[9:0] : k_pair[19:10];
      if (ones(symbol) != 5)
        positive = ones(symbol) > 5;
      return;
    end

    x = value[4:0];
    six_pair = six_table(x);
    six = positive ? six_pair[5:0] : six_pair[11:6];
    if (ones({4'b0, six}) != 3)
      positive = ones({4'b0, six}) > 3;

    row = int'(value[7:5]);
    if (row == 7 && ((!positive && (x == 17 || x == 18 || x == 20)) ||
                     (positive && (x == 11 || x == 13 || x == 14))))
      row = 8;
    four_pair = four_table(row);
    four = positive ? four_pair[3:0] : four_pair[7:4];
    if (ones({6'b0, four}) != 2)
      positive = ones({6'b0, four}) > 2;

    symbol = {six, four};
  endtask

  // byte 0 first; each symbol goes out a first, so a lands in the lsb
  task automatic encode_word(input logic [31:0] data, input logic [3:0] k, inout bit positive,
                             output logic [39:0] code);
    logic [9:0] symbol;
    for (int i = 0; i < 4; i++) begin
      encode_byte(data[8*i +: 8], k[i], positive, symbol);
      for (int b = 0; b < 10; b++)
        code[10*i + b] = symbol[9 - b];
    end
  endtask

endpackage
