# Model: Verilator timing of the real-number model

Three constructs of the first model ran differently in Verilator 5.046 (--binary --timing) and Icarus Verilog 13, found by tests/test_model.py, which runs every known-answer bench in both.

- A delayed nonblocking assignment (`ck <= #(delay) 1'b1`) made at the first clock edge of the run took effect at once in Verilator, so the even slicer sampled at 4.5 ps and its first real sample was lost. The delay line now runs each edge as its own process (`fork ... join_none` of a task that waits and drives), and the replica delays and the divider wait in their own always blocks, since they are shorter than half a period.
- `always @(d)` whose body reads only `$realtime` was taken as combinational logic, so the time of the last change of d was never stored and the retiming window caught nothing. The flip-flop and the deserialiser now name both edges.
- `$realtime * GAIN` with a real parameter truncated the time to whole picoseconds. Every module copies `$realtime` into a real variable first.

Icarus Verilog in turn read the escape `\r` in a string literal as the letter r and does not take `case` on a string, so the parameter reader compares names with `if` and scans each line with `$sscanf`. A scalar line read with a three-field format returns 2 in Icarus and -1 in Verilator, so it is read again with two fields.
