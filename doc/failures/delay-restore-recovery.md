# delay benches: the first code was read while the duty restore recovered

The delay bench (benches/delay.sp) removes one clock pulse at 1 ns as its marker and held code 0 from 2 ns. On the clean-clone CI run of 3ab3f94 the step from code 0 to code 1 at slow with doubled wires was 2.508 ps on the odd line and 0.384 ps on the even line, where every other step lay between 1.0 and 1.74 ps. The 2.508 ps was the worst delay_step_wires_doubled of the run, and the even line's error ran towards a false reversal. The design is not at fault. Each line AC-couples the input of every fourth stage and of its buffer through 5 fF and biases it through 100 kohm from the stage output (about 0.8 ns at slow). The missing pulse moves that bias, and the run's start from set levels leaves it off its steady value as well, so code 0 was read while the lines still recovered, and code 1 less so.

Two ngspice runs by hand of the delay deck cut to 10.5 ns at slow with doubled wires, one with the marker and one without it (working tree of 7436781), show the recovery edge by edge. Code 0 was held to 7 ns, code 127 from 7 to 8.5 ns and code 0 again after it. The table gives each line's delay against its settled code 0 delay (322.03 ps even, 322.72 ps odd) on the edges that the bench reads.

| Edge read | Time (ns) | Even, marker (ps) | Even, no marker (ps) | Odd, marker (ps) | Odd, no marker (ps) |
|---|---|---|---|---|---|
| code 0, held from 2 ns | 2.64 / 2.58 | +1.21 | +0.19 | -1.47 | -0.20 |
| code 1, held from 2 ns | 3.26 / 3.33 | +0.32 | +0.12 | -0.21 | -0.07 |
| code 0, held from 4.5 ns | 5.14 / 5.08 | +0.08 | +0.01 | -0.09 | -0.01 |
| code 1, held from 4.5 ns | 5.77 / 5.83 | +0.03 | 0.00 | -0.03 | 0.00 |
| code 0 a hold after code 127 | 9.14 / 9.08 | -0.02 | | +0.15 | |

Times are even / odd. With code 0 held from 2 ns the table predicts first steps 0.89 ps short on the even line and 1.26 ps long on the odd line. The old bench, run again at slow with clkwire 2 from the files of 7436781, gave first steps of 0.341 ps (even) and 2.507 ps (odd), and the bench with the fix 1.203 and 1.311 ps, 0.86 ps up and 1.20 ps down. Every other step was the same in both runs, 1.049 to 1.736 ps on the even line and 0.936 to 1.758 ps on the odd line. The fast part of the recovery falls with about 0.5 ns, and a tail of 0.2 to 0.3 ps holds to about 4 ns and has gone by 6 ns.

## Fix

Both delay benches now hold their first code from 4.5 ns, 3.5 ns after the marker, so the delay bench reads code 0 about 4.1 ns (five time constants of the restore) after it. The delay deck runs 92.5 ns in place of 90 ns and the carry deck 14.2 ns in place of 11.7 ns. delay_post.read_timing fails a timing file whose first hold begins less than 3.5 ns after the marker, and the tests check that both decks' timing passes it.

Reading code 0 again at the end of the sweep would cost one hold (0.69 ns) in place of 2.5 ns, but it reads code 0 a hold after the sweep's largest code change (0.15 ps off on the odd line above, after 1.5 ns of code 127) and leaves code 1 inside the tail, so that the first step stays about 0.35 ps off on each line. In the carry bench both codes of the first pair would have to be held again. It was not taken.

The carry bench (delay_carry, and the delay_mismatch bench that runs its deck) held code 15 from 2 ns in the same way, so its first carry step was read inside the recovery as well.

## Runs

`signoff sim signoff/gait.toml delay` at each corner with `--at clkwire=1` and `--at clkwire=2`, one run at a time on the working tree of 7436781 with the new decks and post script (schematic), gave first steps of 1.203 ps (even) and 1.311 ps (odd) at slow with doubled wires, and every first step within the range of its line's other steps at every corner and clkwire (doc/clock_receiver.md, Delay line results). The largest step is now 1.862 ps at slow and 1.758 ps at slow with clkwire 2, with no reversal. A run takes 2.8 % more time points. Side by side on a quieter machine, the old bench took 334 CPU seconds at slow with clkwire 2 and the new one 332, so the difference is within the spread between runs. `signoff sim signoff/gait.toml delay_carry --corner typical` gave 1.302 ps (even) and 1.242 ps (odd) at the first carry, within the 1.077 to 1.418 ps of all carries.
