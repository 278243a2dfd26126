`timescale 1ps/1fs

// parameter file of model/fit.py: "name value" and "name index value" lines, '#' comments
package gait_model_file;

  function string path(input string given);
    string found;
    if ($value$plusargs("gait_params=%s", found))
      return found;
    return given;
  endfunction

  function int open(input string file);
    int handle;
    assert (file != "") else $fatal(1, "no parameter file: give +gait_params=FILE or PARAMS");
    handle = $fopen(file, "r");
    assert (handle != 0) else $fatal(1, "parameter file %s does not open", file);
    return handle;
  endfunction

endpackage
