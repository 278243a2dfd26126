# Delay bench: time step collapse at the fast corner

With the delay lines moved onto the tap of a clk_dist segment, the next segment on its trunk wire and the other side's first segment on clk_amp, the delay bench stopped at the fast corner with "timestep too small", naming the pad node, at 0.72 ns with clkwire 1 and 0.91 ns with clkwire 2 (`signoff sim signoff/gait.toml delay --corner fast` on commit a020e3e). Singular-matrix warnings on inner nodes of the lines' load units came first. Typical and slow ran to the end with the same 3 ps ceiling on the time step.

The same deck cut to 3 ns and run in ngspice at fast stopped between 25 ps and 2.1 ns with Gear integration, with the KLU solver, with a lower pivot tolerance and with the next segment alone in place. It ran to its end with the lines on the segment but neither load segment, with the other side's segment alone, and with a 2 ps ceiling. The collapse therefore follows small changes of the circuit rather than one part of it, as in the lane bench at fast.

The delay bench now holds the step to 2 ps, as it did before the 3 ps ceiling was taken. The same command on commit 656b60b ran to the end at fast with clkwire 1 and 2 and met every delay row, with 53,674 time points a run in place of 39,146.
