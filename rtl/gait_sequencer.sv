module gait_sequencer #(
  parameter int LANES = 16,
  parameter int HOLD_WORDS = 64,
  parameter int SETTLE_TIMEOUT = 128,
  parameter int IDLE_WORDS = 768,
  parameter int PRBS_WORDS = 4608,
  parameter int COMMA_WORDS = 256,
  parameter int ENCODED_WORDS = 1792,
  parameter int LATENCY_WORDS = 32,
  parameter int PRBS_SETTLE_WORDS = 32
) (
  input  logic             clk,
  input  logic             rst_n,

  // transmit schedule, held by the far die's ready
  input  logic             ready_in,
  output logic [2:0]       tx_step,
  output logic             tx_ready,

  // receive steps, one command for every lane and a level back from each
  output logic [2:0]       rx_step,
  input  logic [LANES-1:0] lane_settled,
  input  logic [LANES-1:0] lane_cal_done,
  input  logic [LANES-1:0] lane_trim_fail,
  input  logic [LANES-1:0] lane_train_done,
  input  logic [LANES-1:0] lane_train_fail,
  input  logic [LANES-1:0] lane_aligned,
  input  logic [LANES-1:0] lane_fine_done,
  input  logic [LANES-1:0] lane_fine_fail,
  input  logic [LANES-1:0] lane_marker,
  input  logic [LANES-1:0] lane_fifo_filled,
  output logic             ready_out,
  output logic             fifo_start,
  output logic             link_up,
  output logic [3:0]       step,
  output logic [3:0]       fault,
  output logic [LANES-1:0] fault_lanes,
  output logic [LANES-1:0] stopped,
  output logic [7:0]       retries
);

  // transmit steps
  localparam logic [2:0] TX_IDLE = 3'd0;
  localparam logic [2:0] TX_PRBS = 3'd1;
  localparam logic [2:0] TX_COMMA = 3'd2;
  localparam logic [2:0] TX_ENCODED = 3'd3;
  localparam logic [2:0] TX_MARKER = 3'd4;
  localparam logic [2:0] TX_DATA = 3'd5;

  // receive steps sent to the lanes
  localparam logic [2:0] RX_OFF = 3'd0;
  localparam logic [2:0] RX_SETTLE = 3'd1;
  localparam logic [2:0] RX_CAL = 3'd2;
  localparam logic [2:0] RX_WAIT = 3'd3;
  localparam logic [2:0] RX_TRAIN = 3'd4;
  localparam logic [2:0] RX_ALIGN = 3'd5;
  localparam logic [2:0] RX_FINE = 3'd6;
  localparam logic [2:0] RX_DATA = 3'd7;

  // link steps, as the status register shows them
  localparam logic [3:0] STEP_HOLD = 4'd0;
  localparam logic [3:0] STEP_SETTLE = 4'd1;
  localparam logic [3:0] STEP_CAL = 4'd2;
  localparam logic [3:0] STEP_WAIT = 4'd3;
  localparam logic [3:0] STEP_TRAIN = 4'd4;
  localparam logic [3:0] STEP_ALIGN = 4'd5;
  localparam logic [3:0] STEP_FINE = 4'd6;
  localparam logic [3:0] STEP_MARKER = 4'd7;
  localparam logic [3:0] STEP_UP = 4'd8;
  localparam logic [3:0] STEP_STOPPED = 4'd9;

  // causes of the last retry or stop
  localparam logic [3:0] FAULT_NONE = 4'd0;
  localparam logic [3:0] FAULT_SETTLE = 4'd1;
  localparam logic [3:0] FAULT_CAL = 4'd2;
  localparam logic [3:0] FAULT_TRIM = 4'd3;
  localparam logic [3:0] FAULT_TRAIN = 4'd4;
  localparam logic [3:0] FAULT_WINDOW = 4'd5;
  localparam logic [3:0] FAULT_ALIGN = 4'd6;
  localparam logic [3:0] FAULT_FINE = 4'd7;
  localparam logic [3:0] FAULT_MARKER = 4'd8;

  localparam int PRBS_START = IDLE_WORDS;
  localparam int COMMA_START = PRBS_START + PRBS_WORDS;
  localparam int ENCODED_START = COMMA_START + COMMA_WORDS;
  localparam int MARKER_START = ENCODED_START + ENCODED_WORDS;
  localparam int TIME_BITS = $clog2(MARKER_START + 2 * LATENCY_WORDS + 1);

  // transmit schedule, restarted at every rising edge of ready_in

  logic [1:0]           ready_sync;
  logic                 ready_last;
  logic [TIME_BITS-1:0] tx_time;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready_sync <= '0;
      ready_last <= 1'b0;
      tx_time <= '0;
      tx_step <= TX_IDLE;
    end else begin
      ready_sync <= {ready_sync[0], ready_in};
      ready_last <= ready_sync[1];
      if (!ready_sync[1] || !ready_last) begin
        tx_time <= '0;
        tx_step <= TX_IDLE;
      end else begin
        if (tx_time != '1)
          tx_time <= tx_time + 1'b1;
        if (tx_time == TIME_BITS'(PRBS_START - 1))
          tx_step <= TX_PRBS;
        else if (tx_time == TIME_BITS'(COMMA_START - 1))
          tx_step <= TX_COMMA;
        else if (tx_time == TIME_BITS'(ENCODED_START - 1))
          tx_step <= TX_ENCODED;
        else if (tx_time == TIME_BITS'(MARKER_START - 1))
          tx_step <= TX_MARKER;
        else if (tx_time == TIME_BITS'(MARKER_START))
          tx_step <= TX_DATA;
      end
    end

  assign tx_ready = tx_step == TX_DATA;

  // lane levels into the core clock

  localparam int LEVELS = 9;

  logic [LEVELS*LANES-1:0] level_meta, level_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level_meta <= '0;
      level_sync <= '0;
    end else begin
      level_meta <= {lane_marker, lane_fine_fail, lane_fine_done, lane_aligned, lane_train_fail,
                     lane_train_done, lane_trim_fail, lane_cal_done, lane_settled};
      level_sync <= level_meta;
    end

  logic [LANES-1:0] settled, cal_done, trim_fail, train_done, train_fail;
  logic [LANES-1:0] aligned, fine_done, fine_fail, marker;

  assign {marker, fine_fail, fine_done, aligned, train_fail, train_done, trim_fail, cal_done, settled} = level_sync;

  // receive steps, timed from this die's own ready

  logic [TIME_BITS-1:0] rx_time;
  logic [7:0]           hold_time;
  logic [LANES-1:0]     active;

  assign active = ~stopped;

  function automatic logic all_of(input logic [LANES-1:0] bits, input logic [LANES-1:0] mask);
    all_of = (bits & mask) == mask;
  endfunction

  logic             give_up;
  logic [3:0]       give_up_cause;
  logic [LANES-1:0] give_up_lanes;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= STEP_HOLD;
      rx_step <= RX_OFF;
      rx_time <= '0;
      hold_time <= '0;
      ready_out <= 1'b0;
      fifo_start <= 1'b0;
      fault <= FAULT_NONE;
      fault_lanes <= '0;
      stopped <= '0;
      retries <= '0;
    end else begin
      give_up = 1'b0;
      give_up_cause = FAULT_NONE;
      give_up_lanes = '0;

      if (rx_time != '1)
        rx_time <= rx_time + 1'b1;

      case (step)
        STEP_HOLD:
          if (hold_time == 8'(HOLD_WORDS - 1)) begin
            rx_time <= '0;
            rx_step <= RX_SETTLE;
            step <= STEP_SETTLE;
          end else
            hold_time <= hold_time + 8'd1;

        STEP_SETTLE:
          if (all_of(settled, active)) begin
            ready_out <= 1'b1;
            rx_time <= '0;
            rx_step <= RX_CAL;
            step <= STEP_CAL;
          end else if (rx_time >= TIME_BITS'(SETTLE_TIMEOUT)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_SETTLE;
            give_up_lanes = active & ~settled;
          end

        // a trim at either end of its range stops that lane for good
        STEP_CAL:
          if (all_of(cal_done, active)) begin
            if ((trim_fail & active) != '0) begin
              fault <= FAULT_TRIM;
              fault_lanes <= trim_fail & active;
            end
            stopped <= stopped | (trim_fail & cal_done);
            if ((active & ~trim_fail) == '0) begin
              ready_out <= 1'b0;
              rx_step <= RX_OFF;
              step <= STEP_STOPPED;
            end else begin
              rx_step <= RX_WAIT;
              step <= STEP_WAIT;
            end
          end else if (rx_time >= TIME_BITS'(PRBS_START)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_CAL;
            give_up_lanes = active & ~cal_done;
          end

        // the input settles once more after PRBS7 starts
        STEP_WAIT:
          if (rx_time >= TIME_BITS'(PRBS_START + LATENCY_WORDS + PRBS_SETTLE_WORDS)) begin
            rx_step <= RX_TRAIN;
            step <= STEP_TRAIN;
          end

        STEP_TRAIN:
          if ((train_fail & active) != '0) begin
            give_up = 1'b1;
            give_up_cause = FAULT_WINDOW;
            give_up_lanes = train_fail & active;
          end else if (all_of(train_done, active)) begin
            rx_step <= RX_WAIT;
            step <= STEP_ALIGN;
          end else if (rx_time >= TIME_BITS'(COMMA_START)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_TRAIN;
            give_up_lanes = active & ~train_done;
          end

        STEP_ALIGN:
          if (rx_step == RX_WAIT) begin
            if (rx_time >= TIME_BITS'(COMMA_START + LATENCY_WORDS))
              rx_step <= RX_ALIGN;
          end else if (all_of(aligned, active)) begin
            rx_step <= RX_WAIT;
            step <= STEP_FINE;
          end else if (rx_time >= TIME_BITS'(ENCODED_START)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_ALIGN;
            give_up_lanes = active & ~aligned;
          end

        STEP_FINE:
          if (rx_step == RX_WAIT) begin
            if (rx_time >= TIME_BITS'(ENCODED_START + LATENCY_WORDS))
              rx_step <= RX_FINE;
          end else if ((fine_fail & active) != '0) begin
            give_up = 1'b1;
            give_up_cause = FAULT_FINE;
            give_up_lanes = fine_fail & active;
          end else if (all_of(fine_done, active)) begin
            rx_step <= RX_DATA;
            step <= STEP_MARKER;
          end else if (rx_time >= TIME_BITS'(MARKER_START)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_FINE;
            give_up_lanes = active & ~fine_done;
          end

        // every FIFO starts reading once each holds its marker; the FIFO
        // levels are already on the core clock
        STEP_MARKER:
          if (all_of(lane_fifo_filled, active)) begin
            fifo_start <= 1'b1;
            step <= STEP_UP;
          end else if (rx_time >= TIME_BITS'(MARKER_START + 2 * LATENCY_WORDS)) begin
            give_up = 1'b1;
            give_up_cause = FAULT_MARKER;
            give_up_lanes = active & ~marker;
          end

        STEP_UP, STEP_STOPPED: begin
        end

        default:
          give_up = 1'b1;
      endcase

      // ready low for the hold time, then a new start from settle
      if (give_up) begin
        fault <= give_up_cause;
        fault_lanes <= give_up_lanes;
        if (retries != 8'hff)
          retries <= retries + 8'd1;
        ready_out <= 1'b0;
        fifo_start <= 1'b0;
        rx_step <= RX_OFF;
        hold_time <= '0;
        step <= STEP_HOLD;
      end
    end

  assign link_up = step == STEP_UP;

endmodule
