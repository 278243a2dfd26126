# tx bench: no operating point at ss and -20 C

The transmitter bench (benches/tx.sp) started its transient from the operating point. At ss, 0.665 V and -20 C with passives at 1.15, one of the crossed corners (doc/crossed_corners.md), dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient's own operating point stopped with "timestep too small", and every node read nan. The same deck converged through gmin stepping at 0 C and at 25 C on the same corner, and failed at -19 C as well. With reset asserted the dividers and the multiplexer latches have one operating point, so the failure is the solver's rather than the circuit's. The likely cause is the tristate stacks of tx_div2 and tx_mux2, whose internal nodes sit between two devices that are both off and at -20 C leak far less than gmin; it was not confirmed node by node.

The transient now starts from zero with `uic`, under reset, which holds until 290 ps, and the first checked word starts at 669 ps. At slow and -20 C the bench then completed with no order error, mux clock-to-q 11.15 ps and divider clock-to-q 15.41 ps. At the three locked corners every figure stayed the same as from the operating point in the clean-clone CI run of d2dc0b0, except the duty error at slow (1.004 to 1.000 ps) and the data-to-clock skew at slow (1.107 to 1.110 ps).

Runs: `signoff sim signoff/crossed.toml tx --corner slow_cold,...` on the working tree of commit 94cca9c, before and after the change, and the deck copied with `.temp` set to -19, 0 and 25 C and with `.option gmin=1e-10`, `itl1=500 gminsteps=100 srcsteps=100` (both failed) and `uic` (completed).
