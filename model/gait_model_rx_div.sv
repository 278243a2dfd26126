`timescale 1ps/1fs

// rx_div: ckr divided by two and four on its falling edges; ck2 rises on the falling edge
// whose count matches the start phase
module gait_model_rx_div #(
  parameter PARAMS = ""
) (
  input  logic       ckr,
  input  logic [1:0] start_phase,
  output logic       ck4,
  output logic       ck2
);

  import gait_model_file::*;

  real delay = -1.0;
  logic [1:0] edges = 2'd0;

  initial begin : load
    int handle, count, index;
    string line, name;
    real value, first, second;
    handle = open(path(PARAMS));
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#")
        continue;
      // a scalar line ends early, which simulators count differently, so it is read again
      count = $sscanf(line, "%s %f %f", name, first, second);
      if (count != 3)
        count = $sscanf(line, "%s %f", name, first);
      assert (count == 2 || count == 3) else $fatal(1, "parameter file: unreadable line '%s'", line);
      index = int'(first);
      value = count == 3 ? second : first;
      if (name == "divider_delay_ps")
        delay = value;
    end
    $fclose(handle);
    assert (delay > 0.0 && delay < 60.0) else $fatal(1, "divider delay %f ps", delay);
    ck4 = 1'b0;
    ck2 = 1'b0;
  end

  always @(negedge ckr) begin : divide
    logic next4, next2;
    assert (!$isunknown(start_phase)) else $error("divider start phase unknown");
    next4 = ~ck4;
    next2 = ck2;
    if (edges == start_phase)
      next2 = 1'b1;
    else if (edges == start_phase + 2'd2)
      next2 = 1'b0;
    edges = edges + 2'd1;
    #(delay);
    ck4 = next4;
    ck2 = next2;
  end

endmodule
