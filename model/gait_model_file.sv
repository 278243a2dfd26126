`timescale 1ps/1fs

// parameter file of model/fit.py: "name value" and "name index value" lines, '#' comments
package gait_model_file;

  typedef real numbers [];

  // lines of the file read last
  string file_read = "";
  string names [$];
  bit indexed [$];
  int indices [$];
  real values [$];

  function automatic string path(input string given);
    string found;
    if ($value$plusargs("gait_params=%s", found))
      return found;
    return given;
  endfunction

  // every module of a lane asks for the same file, so it is read at the first request only
  function automatic void load(input string file);
    int handle, count;
    string line, name;
    real first, second;
    if (file == file_read && file != "")
      return;
    assert (file != "") else $fatal(1, "no parameter file: give +gait_params=FILE or PARAMS");
    handle = $fopen(file, "r");
    assert (handle != 0) else $fatal(1, "parameter file %s does not open", file);
    names.delete();
    indexed.delete();
    indices.delete();
    values.delete();
    while ($fgets(line, handle) != 0) begin
      if (line.len() == 0 || line[0] == "#")
        continue;
      // a scalar line ends early, which simulators count differently, so it is read again
      count = $sscanf(line, "%s %f %f", name, first, second);
      if (count != 3)
        count = $sscanf(line, "%s %f", name, first);
      assert (count == 2 || count == 3) else $fatal(1, "parameter file: unreadable line '%s'", line);
      names.push_back(name);
      indexed.push_back(count == 3);
      indices.push_back(count == 3 ? int'(first) : 0);
      values.push_back(count == 3 ? second : first);
    end
    $fclose(handle);
    file_read = file;
  endfunction

  // a "name value" line of the module's file; the last one counts
  function automatic real number(input string given, input string name);
    load(path(given));
    for (int i = names.size() - 1; i >= 0; i--)
      if (!indexed[i] && names[i] == name)
        return values[i];
    $fatal(1, "parameter file %s has no %s", file_read, name);
    return 0.0;
  endfunction

  // the "name index value" lines of a table, by index, which must run from 0 without a gap
  function automatic numbers entries(input string given, input string name);
    numbers found;
    bit seen [];
    int size;
    load(path(given));
    size = 0;
    foreach (names[i])
      if (indexed[i] && names[i] == name) begin
        assert (indices[i] >= 0) else $fatal(1, "parameter file %s: %s index %0d", file_read, name, indices[i]);
        if (indices[i] + 1 > size)
          size = indices[i] + 1;
      end
    found = new[size];
    seen = new[size];
    foreach (names[i])
      if (indexed[i] && names[i] == name) begin
        assert (!seen[indices[i]]) else $fatal(1, "parameter file %s: %s index %0d repeated", file_read, name, indices[i]);
        found[indices[i]] = values[i];
        seen[indices[i]] = 1'b1;
      end
    foreach (seen[i])
      assert (seen[i]) else $fatal(1, "parameter file %s: %s has no index %0d", file_read, name, i);
    return found;
  endfunction

endpackage
