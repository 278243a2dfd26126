module gait_rx_gearbox (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [3:0]  e,
  input  logic [3:0]  o,
  output logic        clk_rx,
  output logic        rst_rx_n,
  output logic [39:0] word,
  output logic        valid
);

  // reset release into ck2
  logic [1:0] reset_sync;
  logic       ck2_rst_n;

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign ck2_rst_n = reset_sync[1];

  // the deserialisers change e and o after the rising edge
  logic [7:0] pair;

  always_ff @(negedge ck2 or negedge ck2_rst_n)
    if (!ck2_rst_n)
      pair <= '0;
    else
      pair <= {o[3], e[3], o[2], e[2], o[1], e[1], o[0], e[0]};

  // five pairs a word, earliest in bits 7:0
  logic [2:0]  count;
  logic [31:0] gather;

  // clk_rx rises two ck2 cycles after word changes and three before the next change
  always_ff @(posedge ck2 or negedge ck2_rst_n)
    if (!ck2_rst_n) begin
      count <= '0;
      gather <= '0;
      word <= '0;
      valid <= 1'b0;
      clk_rx <= 1'b0;
    end else begin
      gather <= {pair, gather[31:8]};
      count <= count == 3'd4 ? 3'd0 : count + 3'd1;
      if (count == 3'd4) begin
        word <= {pair, gather};
        valid <= 1'b1;
      end
      clk_rx <= count == 3'd1 || count == 3'd2;
    end

  // reset release into clk_rx
  logic rx_reset_first;

  always_ff @(posedge clk_rx or negedge ck2_rst_n)
    if (!ck2_rst_n) begin
      rx_reset_first <= 1'b0;
      rst_rx_n <= 1'b0;
    end else begin
      rx_reset_first <= 1'b1;
      rst_rx_n <= rx_reset_first;
    end

endmodule
