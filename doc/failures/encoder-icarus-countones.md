# Encoder disparity flips wrong in Icarus Verilog

The first gait_encoder marked the 6b sub-block as unbalanced with `$countones(six_next[i]) != 3` inside the stage 1 always_comb loop. Verilator 5.046 passed the bench, but Icarus Verilog 13 failed 2,356,864 checks from the first word after reset, because it returned counts such as 4, 7 and 10 for the code 101010 there. The flip is now a case list of the 5b/6b codes that have two forms (D.0, 1, 2, 4, 8, 15, 16, 23, 24, 27, 29, 30, 31) plus K28, with no system function. The run that showed it was tb/gait_encoder_tb.sv in Icarus (iverilog -g2012), which now passes with 0 failures in both simulators.
