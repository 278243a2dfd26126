`timescale 1ps/1fs

// deser4: a bit on every edge of ck4, the last four handed out after each rising edge of ck2, q0 earliest
module gait_model_deser4 #(
  parameter PARAMS = ""
) (
  input  logic       d,
  input  logic       ck4,
  input  logic       ck2,
  output logic [3:0] q
);

  import gait_model_file::*;

  real delay = -1.0;
  logic [3:0] taken = 4'd0;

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
      if (name == "deser_delay_ps")
        delay = value;
    end
    $fclose(handle);
    assert (delay > 0.0 && delay < 120.0) else $fatal(1, "deserialiser delay %f ps", delay);
    q = 4'd0;
  end

  // both edges named, because a level list with no read of ck4 is taken as combinational logic
  always @(posedge ck4 or negedge ck4)
    taken <= {d, taken[3:1]};

  // the word is read after the shift of the same edge has landed
  always @(posedge ck2) begin
    #(delay);
    q = taken;
  end

endmodule
