module gait_prbs #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  output logic [39:0] pattern,

  input  logic        clk_rx,
  input  logic        rst_rx_n,
  input  logic        check_restart,
  input  logic [39:0] word_raw,
  output logic [4:0]  even_errors,
  output logic [4:0]  odd_errors,
  output logic        locked,
  output logic        transition
);

  // an all-zero state would stay zero, so a zero seed is replaced
  localparam logic [6:0] START = SEED == 7'd0 ? 7'h7f : SEED;

  // x^7 + x^6 + 1; bit 6 of the state is the oldest bit and the first bit of a word lands in bit 0
  function automatic logic [46:0] advance40(input logic [6:0] state);
    logic [6:0]  s;
    logic [39:0] bits;
    s = state;
    for (int n = 0; n < 40; n++) begin
      bits[n] = s[6] ^ s[5];
      s = {s[5:0], bits[n]};
    end
    return {s, bits};
  endfunction

  function automatic logic [4:0] count20(input logic [19:0] bits);
    logic [4:0] total;
    total = '0;
    for (int n = 0; n < 20; n++)
      total = total + 5'(bits[n]);
    return total;
  endfunction

  localparam logic [46:0] FIRST = advance40(START);

  // generator
  logic [6:0]  state;
  logic [46:0] next_word;

  assign next_word = advance40(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= FIRST[46:40];
      pattern <= FIRST[39:0];
    end else if (restart) begin
      state <= FIRST[46:40];
      pattern <= FIRST[39:0];
    end else begin
      state <= next_word[46:40];
      pattern <= next_word[39:0];
    end

  // checker input
  logic [39:0] word;
  logic [19:0] even;
  logic [19:0] odd;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n)
      word <= '0;
    else
      word <= word_raw;

  always_comb
    for (int j = 0; j < 20; j++) begin
      even[j] = word[2*j];
      odd[j] = word[2*j + 1];
    end

  // Decimated by two, PRBS7 is PRBS7 again (squaring over GF(2) maps the
  // roots of x^7 + x^6 + 1 onto roots of the same polynomial), so the even
  // bits follow the same recurrence and seed the reference. The full-rate
  // bits obey b[n] = b[n-6] ^ b[n-7]; at n = 2m + 8 this is
  // b[2m+1] = b[2m+8] ^ b[2m+2], so the odd bit after even bit m is even
  // bit m+1 xor even bit m+4. An odd slicer sampling any other bit (the
  // alias a UI away included) misses about half of these.
  logic [6:0]  reference;
  logic [23:0] even_expected;
  logic [19:0] odd_expected;
  logic [6:0]  reference_next;
  logic [6:0]  seed;

  always_comb begin
    logic [6:0] s;
    s = reference;
    for (int j = 0; j < 24; j++) begin
      even_expected[j] = s[6] ^ s[5];
      s = {s[5:0], even_expected[j]};
    end
    for (int j = 0; j < 20; j++)
      odd_expected[j] = even_expected[j + 1] ^ even_expected[j + 4];
    for (int j = 0; j < 7; j++) begin
      reference_next[6 - j] = even_expected[13 + j];
      seed[6 - j] = even[13 + j];
    end
  end

  // lock: seed from a nonzero set of even bits, then one word of even bits
  // that all match; the reference then runs free until check_restart
  logic [4:0] even_count;
  logic [4:0] odd_count;
  logic       seeded;
  logic       following;
  logic       lock_now;

  assign even_count = count20(even ^ even_expected[19:0]);
  assign odd_count = count20(odd ^ odd_expected);
  assign lock_now = seeded && even_count == 5'd0;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      reference <= '0;
      seeded <= 1'b0;
      following <= 1'b0;
      even_errors <= '0;
      odd_errors <= '0;
      locked <= 1'b0;
      transition <= 1'b0;
    end else begin
      even_errors <= even_count;
      odd_errors <= odd_count;
      transition <= |even && !(&even);
      locked <= !check_restart && (following || lock_now);

      if (check_restart) begin
        seeded <= 1'b0;
        following <= 1'b0;
      end else if (following || lock_now) begin
        following <= 1'b1;
        reference <= reference_next;
      end else begin
        reference <= seed;
        seeded <= seed != 7'd0;
      end
    end

endmodule
