module gait_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic [3:0]  k,
  output logic [39:0] code,
  output logic [3:0]  k_invalid
);

  // tables hold abcdei and fghj as printed, with a in the msb, and the
  // negative disparity form of each sub-block
  function automatic logic [5:0] six_lookup(input logic [4:0] x);
    case (x)
      5'd0:  six_lookup = 6'b100111;
      5'd1:  six_lookup = 6'b011101;
      5'd2:  six_lookup = 6'b101101;
      5'd3:  six_lookup = 6'b110001;
      5'd4:  six_lookup = 6'b110101;
      5'd5:  six_lookup = 6'b101001;
      5'd6:  six_lookup = 6'b011001;
      5'd7:  six_lookup = 6'b111000;
      5'd8:  six_lookup = 6'b111001;
      5'd9:  six_lookup = 6'b100101;
      5'd10: six_lookup = 6'b010101;
      5'd11: six_lookup = 6'b110100;
      5'd12: six_lookup = 6'b001101;
      5'd13: six_lookup = 6'b101100;
      5'd14: six_lookup = 6'b011100;
      5'd15: six_lookup = 6'b010111;
      5'd16: six_lookup = 6'b011011;
      5'd17: six_lookup = 6'b100011;
      5'd18: six_lookup = 6'b010011;
      5'd19: six_lookup = 6'b110010;
      5'd20: six_lookup = 6'b001011;
      5'd21: six_lookup = 6'b101010;
      5'd22: six_lookup = 6'b011010;
      5'd23: six_lookup = 6'b111010;
      5'd24: six_lookup = 6'b110011;
      5'd25: six_lookup = 6'b100110;
      5'd26: six_lookup = 6'b010110;
      5'd27: six_lookup = 6'b110110;
      5'd28: six_lookup = 6'b001110;
      5'd29: six_lookup = 6'b101110;
      5'd30: six_lookup = 6'b011110;
      default: six_lookup = 6'b101011;
    endcase
  endfunction

  function automatic logic six_unbalanced(input logic [4:0] x);
    case (x)
      5'd0, 5'd1, 5'd2, 5'd4, 5'd8, 5'd15, 5'd16, 5'd23, 5'd24, 5'd27, 5'd29, 5'd30, 5'd31:
        six_unbalanced = 1'b1;
      default:
        six_unbalanced = 1'b0;
    endcase
  endfunction

  function automatic logic [3:0] four_lookup(input logic [2:0] y, input logic k28, input logic alternate);
    if (k28)
      case (y)
        3'd0: four_lookup = 4'b1011;
        3'd1: four_lookup = 4'b0110;
        3'd2: four_lookup = 4'b1010;
        3'd3: four_lookup = 4'b1100;
        3'd4: four_lookup = 4'b1101;
        3'd5: four_lookup = 4'b0101;
        3'd6: four_lookup = 4'b1001;
        default: four_lookup = 4'b0111;
      endcase
    else
      case (y)
        3'd0: four_lookup = 4'b1011;
        3'd1: four_lookup = 4'b1001;
        3'd2: four_lookup = 4'b0101;
        3'd3: four_lookup = 4'b1100;
        3'd4: four_lookup = 4'b1101;
        3'd5: four_lookup = 4'b1010;
        3'd6: four_lookup = 4'b0110;
        default: four_lookup = alternate ? 4'b0111 : 4'b1110;
      endcase
  endfunction

  // stage 1: 5b/6b and K lookups, disparity flips
  logic [3:0][5:0] six_next, six;
  logic [3:0][2:0] y_next, y;
  logic [3:0] six_flip_next, six_flip;
  logic [3:0] six_complement_next, six_complement;
  logic [3:0] four_flip_next, four_flip;
  logic [3:0] k28_next, k28;
  logic [3:0] alternate_negative_next, alternate_negative;
  logic [3:0] alternate_positive_next, alternate_positive;
  logic [3:0] k_invalid_next, k_invalid_stage;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      logic [4:0] x;
      logic       valid_k;
      logic       k_other;

      x = data[8*i +: 5];
      y_next[i] = data[8*i+5 +: 3];

      // a K flag on a byte with no K code is flagged and the byte is sent as data
      valid_k = x == 5'd28 ||
                (y_next[i] == 3'd7 && (x == 5'd23 || x == 5'd27 || x == 5'd29 || x == 5'd30));
      k_invalid_next[i] = k[i] && !valid_k;
      k28_next[i] = k[i] && x == 5'd28;
      k_other = k[i] && valid_k && x != 5'd28;

      six_next[i] = k28_next[i] ? 6'b001111 : six_lookup(x);
      six_flip_next[i] = k28_next[i] || six_unbalanced(x);
      six_complement_next[i] = six_flip_next[i] || x == 5'd7;

      four_flip_next[i] = y_next[i] == 3'd0 || y_next[i] == 3'd4 || y_next[i] == 3'd7;

      // D.x.A7 keeps e i f g h from being five equal bits
      alternate_negative_next[i] = k_other || x == 5'd17 || x == 5'd18 || x == 5'd20;
      alternate_positive_next[i] = k_other || x == 5'd11 || x == 5'd13 || x == 5'd14;
    end
  end

  // reset to D.21.5 on every byte, which is neutral at either disparity,
  // so the line stays balanced and the disparity negative until data arrives
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      six <= {4{6'b101010}};
      y <= {4{3'd5}};
      six_flip <= '0;
      six_complement <= '0;
      four_flip <= '0;
      k28 <= '0;
      alternate_negative <= '0;
      alternate_positive <= '0;
      k_invalid_stage <= '0;
    end else begin
      six <= six_next;
      y <= y_next;
      six_flip <= six_flip_next;
      six_complement <= six_complement_next;
      four_flip <= four_flip_next;
      k28 <= k28_next;
      alternate_negative <= alternate_negative_next;
      alternate_positive <= alternate_positive_next;
      k_invalid_stage <= k_invalid_next;
    end

  // stage 2: disparity before each sub-block, then 3b/4b
  logic        rd;
  logic [7:0]  flip;
  logic [8:0]  disparity;
  logic [39:0] code_next;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      flip[2*i] = six_flip[i];
      flip[2*i + 1] = four_flip[i];
    end

    // disparity ahead of sub-block j, 1 for positive
    for (int j = 0; j <= 8; j++)
      disparity[j] = rd ^ ^(flip & (8'hff >> (8 - j)));
  end

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      logic [5:0] six_out;
      logic [3:0] four_out;
      logic       alternate;

      six_out = disparity[2*i] && six_complement[i] ? ~six[i] : six[i];

      alternate = disparity[2*i + 1] ? alternate_positive[i] : alternate_negative[i];
      four_out = four_lookup(y[i], k28[i], alternate);
      if (disparity[2*i + 1] && (k28[i] || four_flip[i] || y[i] == 3'd3))
        four_out = ~four_out;

      for (int b = 0; b < 6; b++)
        code_next[10*i + b] = six_out[5 - b];
      for (int b = 0; b < 4; b++)
        code_next[10*i + 6 + b] = four_out[3 - b];
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rd <= 1'b0;
      code <= {20{2'b01}};
      k_invalid <= '0;
    end else begin
      rd <= disparity[8];
      code <= code_next;
      k_invalid <= k_invalid_stage;
    end

endmodule
