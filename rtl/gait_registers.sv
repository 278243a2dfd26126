module gait_registers #(
  parameter int LANES = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic [7:0]           addr,
  input  logic [31:0]          wdata,
  input  logic                 we,
  output logic [31:0]          rdata,

  input  logic [LANES*7-1:0]   lane_code_even,
  input  logic [LANES*7-1:0]   lane_code_odd,
  input  logic [LANES*6-1:0]   lane_trim_even,
  input  logic [LANES*6-1:0]   lane_trim_odd,
  input  logic [LANES*8-1:0]   lane_status,
  input  logic [LANES*28-1:0]  lane_window,
  input  logic [LANES-1:0]     lane_error,
  input  logic [31:0]          link_status,

  output logic [LANES-1:0]     force_code,
  output logic [LANES*7-1:0]   force_code_even,
  output logic [LANES*7-1:0]   force_code_odd,
  output logic [LANES-1:0]     force_trim,
  output logic [LANES*6-1:0]   force_trim_even,
  output logic [LANES*6-1:0]   force_trim_odd,
  output logic [6:0]           odd_offset,
  output logic [15:0]          cal_wait
);

  localparam int LANE_BITS = 7 + 7 + 6 + 6 + 8 + 28 + 1;

  // lane values come from each lane's clk_rx; every bit passes two flops
  logic [LANES*LANE_BITS-1:0] lane_in;
  logic [LANES*LANE_BITS-1:0] lane_first;
  logic [LANES*LANE_BITS-1:0] lane_sync;
  logic [LANES-1:0]           error_last;

  always_comb
    for (int l = 0; l < LANES; l++)
      lane_in[l*LANE_BITS +: LANE_BITS] = {lane_error[l], lane_window[28*l +: 28], lane_status[8*l +: 8],
                                           lane_trim_odd[6*l +: 6], lane_trim_even[6*l +: 6],
                                           lane_code_odd[7*l +: 7], lane_code_even[7*l +: 7]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lane_first <= '0;
      lane_sync <= '0;
    end else begin
      lane_first <= lane_in;
      lane_sync <= lane_first;
    end

  function automatic logic [LANE_BITS-1:0] lane_value(input logic [LANES*LANE_BITS-1:0] all, input int l);
    return all[l*LANE_BITS +: LANE_BITS];
  endfunction

  // error counters: lane_error toggles once for each word with an error
  logic [LANES-1:0][15:0] errors;
  logic                   lane_space;
  logic [3:0]             lane_select;
  logic [2:0]             lane_register;

  assign lane_space = addr[7];
  assign lane_select = addr[6:3];
  assign lane_register = addr[2:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_last <= '0;
      errors <= '0;
    end else
      for (int l = 0; l < LANES; l++) begin
        logic [LANE_BITS-1:0] value;
        logic                 toggle;
        value = lane_value(lane_sync, l);
        toggle = value[LANE_BITS-1];
        error_last[l] <= toggle;
        if (we && lane_space && lane_select == 4'(l) && lane_register == 3'd3)
          errors[l] <= '0;
        else if (toggle != error_last[l] && errors[l] != 16'hffff)
          errors[l] <= errors[l] + 16'd1;
      end

  // writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      odd_offset <= '0;
      cal_wait <= 16'd96;
      force_code <= '0;
      force_trim <= '0;
      force_code_even <= {LANES{7'd64}};
      force_code_odd <= {LANES{7'd64}};
      force_trim_even <= '0;
      force_trim_odd <= '0;
    end else if (we && !lane_space)
      case (addr[6:0])
        7'h01: odd_offset <= wdata[6:0];
        7'h02: cal_wait <= wdata[15:0];
        7'h03: force_code <= wdata[LANES-1:0];
        7'h04: force_trim <= wdata[LANES-1:0];
        default: ;
      endcase
    else if (we)
      case (lane_register)
        3'd4: begin
          force_code_even[7*lane_select +: 7] <= wdata[6:0];
          force_code_odd[7*lane_select +: 7] <= wdata[14:8];
        end
        3'd5: begin
          force_trim_even[6*lane_select +: 6] <= wdata[5:0];
          force_trim_odd[6*lane_select +: 6] <= wdata[13:8];
        end
        default: ;
      endcase

  // reads, one cycle after addr
  logic [31:0]          read_next;
  logic [LANE_BITS-1:0] selected;

  always_comb begin
    selected = lane_value(lane_sync, int'(lane_select));
    read_next = '0;
    if (!lane_space)
      case (addr[6:0])
        7'h00: read_next = link_status;
        7'h01: read_next = {25'd0, odd_offset};
        7'h02: read_next = {16'd0, cal_wait};
        7'h03: read_next = 32'(force_code);
        7'h04: read_next = 32'(force_trim);
        default: ;
      endcase
    else
      case (lane_register)
        3'd0: read_next = {8'd0, selected[33:26], 1'b0, selected[13:7], 1'b0, selected[6:0]};
        3'd1: read_next = {18'd0, selected[25:20], 2'd0, selected[19:14]};
        3'd2: read_next = {1'b0, selected[61:55], 1'b0, selected[54:48], 1'b0, selected[47:41],
                           1'b0, selected[40:34]};
        3'd3: read_next = {16'd0, errors[lane_select]};
        3'd4: read_next = {17'd0, force_code_odd[7*lane_select +: 7], 1'b0, force_code_even[7*lane_select +: 7]};
        3'd5: read_next = {18'd0, force_trim_odd[6*lane_select +: 6], 2'd0, force_trim_even[6*lane_select +: 6]};
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      rdata <= read_next;

endmodule
