# delay_line: duty error grew along the loaded stages

With symmetric switches the line still failed at the slow corner at code 127. Each loaded node swings only about 0.6 V there, because its time constant approaches half a clock period, and a node with partial swing shortens a narrow pulse further. A rise-fall mismatch of 3 % of the period at the first node grew by about 1.2 per stage and closed the pulse at the thirteenth node.

Every fourth stage input (and the output buffer input) is now AC-coupled through 5 fF and biased at its own trip point by 100 kohm from the stage output. The stage then slices at the mean of its input, which returns the duty cycle to about 50 % before the error can grow. The restore time constant is about 0.5 ns, so a run needs a few nanoseconds of clock before the first reading.

Seen in a standalone transient of the line at slow, code 127, clkwire 1 (build/clock, quick3.py). The same transient after the fix toggled at every node.
