# delay_line: the fourth design costs too much to simulate

The fourth line meets every delay row, but it has 256 transistors, and 182 of them are one-fin MOS capacitor units. Every line is simulated in the delay bench, in every fit's clock-path run and in the lane deck, so on a clean clone of 3065188 with nothing else running the delay lines carried about 45 % of the 22,517 CPU seconds of .ci/run: 5,976 in the delay bench, the greater part of the fits' clock-path runs, and 512 of the lane deck's 1,646 devices. With the two clock trunks still to come into the lane deck and the fits, CI would pass 60 minutes on 8 cores.

The cost comes from the rule that made the line monotonic. Each of the 28 stage nodes carries its own share of every code bit, six or seven instances a node, so that every node is loaded alike at every code and neither the curvature of delay against load nor a stage's drive can reverse a carry. BSIM-CMG evaluation dominates the decks (doc/failures/ci-cpu-budget.md), and its cost follows the number of instances, not their fins or multipliers.

The plan now limits a line to 128 device instances. The fifth design is not built yet (delay_line-fifth-design-attempts).
