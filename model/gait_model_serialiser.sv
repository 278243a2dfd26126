`timescale 1ps/1fs

// transmit dividers and the 8:1 tree: tx_d taken at the rising edge of ck2t, two bits a clock period
module gait_model_serialiser (
  input  logic       ck8,
  input  logic [7:0] tx_d,
  output logic       ck2t,
  output logic [1:0] pair
);

  logic [1:0] phase = 2'd3;
  logic [7:0] word = 8'h00;

  initial begin
    ck2t = 1'b0;
    pair = 2'b00;
  end

  // divide by four
  always @(posedge ck8) begin
    phase <= phase + 2'd1;
    if (phase == 2'd3)
      ck2t <= 1'b1;
    else if (phase == 2'd1)
      ck2t <= 1'b0;
  end

  always @(posedge ck2t) begin
    assert (!$isunknown(tx_d)) else $error("tx_d unknown at the rising edge of ck2t");
    word <= tx_d;
  end

  // d0 d1 on the edge after the capture, d6 d7 last
  always @(posedge ck8)
    pair <= word[2 * phase +: 2];

endmodule
