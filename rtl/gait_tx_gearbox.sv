module gait_tx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [39:0] word,
  input  logic        ck2,
  output logic [7:0]  d
);

  localparam logic [39:0] IDLE_WORD = {20{2'b01}};

  // word side
  logic [39:0] hold;
  logic        toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold <= IDLE_WORD;
      toggle <= 1'b0;
    end else begin
      hold <= word;
      toggle <= ~toggle;
    end

  // reset release into ck2
  logic [1:0] reset_sync;
  logic       ck2_rst_n;

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign ck2_rst_n = reset_sync[1];

  // toggle synchroniser and load slot
  logic [2:0]  toggle_sync;
  logic [2:0]  count;
  logic        armed;
  logic        phased;
  logic [31:0] rest;
  logic        changed;
  logic        load;

  // The load slot is taken from the second toggle change and then held by a
  // count of five, so a toggle edge near a ck2 edge can't stretch or shorten
  // a word. The first change is skipped because it may have come before this
  // side left reset and would be seen late.
  assign changed = toggle_sync[2] != toggle_sync[1];
  assign load = phased ? count == 3'd4 : armed && changed;

  always_ff @(posedge ck2 or negedge ck2_rst_n)
    if (!ck2_rst_n) begin
      toggle_sync <= '0;
      count <= '0;
      armed <= 1'b0;
      phased <= 1'b0;
      rest <= IDLE_WORD[39:8];
      d <= IDLE_WORD[7:0];
    end else begin
      toggle_sync <= {toggle_sync[1:0], toggle};
      if (changed)
        armed <= 1'b1;

      if (load) begin
        count <= '0;
        phased <= 1'b1;
        d <= hold[7:0];
        rest <= hold[39:8];
      end else begin
        count <= count + 3'd1;
        d <= rest[7:0];
        rest <= {IDLE_WORD[7:0], rest[31:8]};
      end
    end

endmodule
