module gait_encoder_stream;

  import gait_bench_prbs7::*;

  logic        clk;
  logic        rst_n;
  logic [31:0] data;
  logic [3:0]  k;
  logic [39:0] code;
  logic [3:0]  k_invalid;

  gait_encoder dut (
    .clk(clk),
    .rst_n(rst_n),
    .data(data),
    .k(k),
    .code(code),
    .k_invalid(k_invalid)
  );

  always #5 clk = ~clk;

  string       path;
  int          words;
  int          file;
  logic [6:0]  state;
  logic [31:0] word;

  initial begin
    clk = 0;
    rst_n = 0;
    data = '0;
    k = '0;
    state = 7'h7f;

    if (!$value$plusargs("out=%s", path) || path.len() == 0)
      $fatal(1, "gait_encoder_stream: +out=FILE missing");
    if (!$value$plusargs("words=%d", words) || words <= 0)
      $fatal(1, "gait_encoder_stream: +words=N missing or not positive");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "gait_encoder_stream: cannot open %s", path);

    repeat (2) @(negedge clk);
    rst_n = 1;

    // two words of latency, so output n pairs with input n - 2
    for (int n = 0; n < words + 2; n++) begin
      if (n >= 2) begin
        if ($isunknown(code) || k_invalid != 4'b0)
          $fatal(1, "gait_encoder_stream: bad output %h on word %0d", code, n - 2);
        for (int b = 0; b < 40; b++)
          $fwrite(file, "%0d", code[b]);
      end
      prbs7_word(state, word);
      data = word;
      @(negedge clk);
    end

    $fwrite(file, "\n");
    $fclose(file);
    $finish(0);
  end

endmodule
