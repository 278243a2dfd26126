# Clock receiver

The forwarded 8 GHz clock arrives through the same pad, termination and 200 fF coupling capacitor as the data (rx_coupling), so it sits at vb with 150 to 300 mV peak to peak. clk_amp turns it into full-swing true and complement clocks, a trunk of clk_dist segments carries both to the 16 lanes, and one delay line for each edge places the slicers' sampling instants.

## Clock amplifier

clk_amp is a self-biased inverter with a 10 kohm feedback resistor, a quarter of the 40 kohm bias resistor of the coupling network, so the amplifier's own trip point sets the input level. A second gain stage follows, and the true output passes a transmission gate that matches the delay of the complement path's extra inverter, so ck and ckb cross together. ck rises with the pad clock.

| Port | Direction | Function |
|---|---|---|
| in | input | coupled clock from rx_coupling |
| ck, ckb | output | full-swing clock and complement, to the first segment of both trunk sides |
| vdd, vss | supply | |

Figures from `signoff run signoff/gait.toml` (bench clk_amp) on a clean clone of commit 13a29c7, 150 mV peak to peak at 8 GHz at the pad:

| Corner | Swing, worse output (mV) | ck to ckb skew (ps) | Power (mW) | Pad to ck delay (ps) |
|---|---|---|---|---|
| typical | 745 | 0.89 | 0.047 | 25.7 |
| slow | 695 | 1.26 | 0.040 | 35.1 |
| fast | 790 | 0.62 | 0.060 | 19.6 |

## Clock trunk

The trunk runs 8 clk_dist segments to each side of the centre of the link, one segment for each lane. The receive die drives it from clk_amp's ck and ckb, and the transmit die from its 8 GHz clock, so that both dies' lanes see the same kind of clock path. Each segment carries 50 um of trunk wire for each phase, modelled as a pi of 50 ohm and 2 x 5 fF, all scaled by rscale, cscale and clkwire, and every local net carries its 0.15 fF wire load.

Each phase passes three inverters, and the last of them drives the other phase's wire, so ck's chain makes the next segment's ckb and ckb's chain its ck. An edge is therefore pulled up in one segment and pulled down in the next, and the rise-fall mismatch of one segment is undone by the following one instead of adding up along the trunk. A segment of two inverters a phase, with no crossing, cannot do this, because the input inverter and the wire driver have very different loads, and the pmos-to-nmos strength ratio moves with the corner. The phases are not coupled to each other, since a cross-coupled keeper between them turned input skew into duty error. The lane's tap is an inverter on the first stage's output, so tk and tkb follow ck and ckb through two inversions. Every inverter has a wider pmos, because rise and fall must match at slow, where the pmos is weakest.

| Stage | pmos fins | nmos fins | Reason |
|---|---|---|---|
| first | 4 | 3 | light gate on the wire end and on clk_amp, which drives two segments |
| second | 10 | 8 | taper of about three into the driver |
| driver | 32 | 26 | swings 100 ohm and 2 x 10 fF within half a period at slow with doubled wires |
| tap | 9 | 7 | holds the duty of the transmit lane's clock pins, whose gates differ between ck and ckb |

| Port | Direction | Function |
|---|---|---|
| ck, ckb | input | clock and complement from clk_amp, the transmit clock or the previous segment |
| nk, nkb | output | clock and complement to the next segment, at the far end of the segment's wire |
| tk, tkb | output | the lane's clock and complement (the even and odd delay lines, or tx_div2 and the last tx_mux2) |
| vdd, vss | supply | |

lane/clock_trunk.sp holds two levels. clock_trunk_side chains 8 segments from its ck and ckb, with taps t1 to t8 (t1 at the centre), and the last segment's wire ends open. clock_trunk drives two sides from one centre point.

## Clock trunk results

The trunk bench (benches/clk_dist.sp) runs one side of each die. The receive side takes the 8 GHz clock at 150 mV peak to peak through the coupling network and clk_amp, and the other side's first segment loads clk_amp as in the link. Each receive tap drives the first stage of both delay lines (5-fin gates on tk and on tkb, their outputs on 3 fF) with its wire. The transmit side takes a complementary 0 to vdd clock through 50 ohm, with the other side's first segment and the clock lane's last tx_mux2 at the centre. Each transmit tap carries the clock gates of the lane's first tx_div2 and last tx_mux2, lumped by polarity with source and drain on their rail (13 pmos and 27 nmos fins on tk, 33 and 13 on tkb). Lumped gates draw a little more charge than the cells. A run of the first cut with both cells in their place drew 4 % less on the transmit side and took eight times the CPU. Each die's tap load is one subcircuit (rx_tap_load and tx_tap_load in benches/trunk_taps.sp, which the lane deck and the fit include too), placed at each of the 8 taps, and one loop of the control block measures both sides alike.

The run starts from set levels as the delay bench does and lasts 6 ns with a 1 ps ceiling on the time step. Everything is measured in the last nanosecond, because the receive side's duty error still moved by 0.8 ps between 2 and 5 ns at slow with doubled wires while clk_amp's bias settled, and by 0.02 ps between 5.5 and 8.5 ns. Duty error is the larger departure of the high time of tk and tkb from 62.5 ps at the last tap. Skew is taken between tk and tkb on both edges and folded into half a period around zero, as in the clk_amp bench. Power is the supply of one side's 8 segments, and delay runs from the trunk input (clk_amp's ck, or the transmit centre node) to tk of the last tap, summed over the segments. The rows take the worse side.

Figures from `signoff sim signoff/gait.toml clk_dist --corner typical`, `--corner slow` and `--corner fast` (schematic) on the files of commit df9fd45 (the cell and the bench have changed since only in comments), each of which runs its corner with clkwire 1 and 2:

| Corner | clkwire | Duty error RX / TX (ps) | Skew RX / TX (ps) | Power RX / TX (mW) | Delay RX / TX (ps) |
|---|---|---|---|---|---|
| typical | 1 | 1.11 / 0.66 | 1.65 / 0.82 | 1.24 / 1.33 | 170.4 / 171.9 |
| typical | 2 | 1.35 / 0.88 | 2.00 / 1.00 | 1.92 / 2.02 | 219.4 / 221.2 |
| slow | 1 | 1.44 / 0.51 | 1.99 / 0.92 | 1.18 / 1.25 | 235.6 / 237.0 |
| slow | 2 | 1.69 / 0.87 | 1.97 / 1.35 | 1.87 / 1.94 | 312.3 / 314.2 |
| fast | 1 | 1.17 / 0.60 | 1.23 / 0.59 | 1.35 / 1.47 | 130.6 / 132.2 |
| fast | 2 | 1.54 / 0.94 | 1.63 / 0.91 | 1.99 / 2.12 | 161.5 / 163.3 |

Each run took 55 to 60 CPU seconds. The receive figures include clk_amp's own duty error and skew. Duty error and skew meet their rows (2 ps and 8 ps) at every corner and wire load. The power rows (1 mW a side at typical) are not met. The trunk wire alone takes 0.63 mW a side (160 fF at 8 GHz and 0.7 V), and the first cut, with 12-fin drivers, drew 0.92 mW on the receive side and 1.01 mW on the transmit side but lost 0.47 ps of duty a segment at typical and 4.3 ps at slow. The failure notes on the trunk (inverter pairs, the keeper between the phases, and the one-inverter segment) give the designs that came before this one.

The bench with its tap loads as subcircuits and one measurement loop printed the same figures, every measurement to its last digit, at the three corners with clkwire 1 and 2 (the same commands on commit e98750d, against the files of 8a07060).

## Trunk in the lane

The lane bench runs the lane under test at the far tap of one side of each die's trunk, as the outermost lane of the link, with every other tap loaded as in the trunk bench (doc/lane_chain.md, Lane deck). The receive side is driven by clk_amp, and the transmit side by a complementary source with 10 ps edges through 50 ohm that stands for the PLL, with the clock lane's tx_clock at the centre. The fit's clock-path run takes the delay tables through the receive trunk, and its pulse run launches the data from the far tap of the transmit trunk, so the model's delay tables and launch offsets hold both trunks. Every device of the deck carries the mismatch of the seed lane1.

Figures from `signoff sim signoff/gait.toml lane --corner typical`, `--corner slow` and `--corner fast` (schematic) on commit fda475e, the three corners run side by side on a shared machine:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| transmit source to far tap (fit) | 178.9 ps | 244.4 ps | 138.9 ps |
| trained codes, even and odd | 79, 80 | 53, 55 | 78, 78 |
| trained trims, even and odd | 34, 39 | 2, 33 | 35, 37 |
| bit errors in bits compared | 0 in 424 | 0 in 424 | 0 in 424 |
| eye height (mV) and width (UI) | 231.6, 0.883 | 202.6, 0.822 | 245.5, 0.909 |
| centring error (ps) | 0.18 | 0.76 | 1.13 |
| wander (mV) | 6.29 | 6.00 | 9.41 |
| model against transistors: margin (%), sampling instant (ps), launch (ps) | 14.7, 0.39, 0.85 | 18.5, 1.43, 0.93 | 11.0, 0.62, 0.50 |
| energy (pJ/bit): transmit, receive, delay lines, clock share | 0.176, 0.011, 0.051, 0.032 | 0.140, 0.010, 0.037, 0.028 | 0.220, 0.013, 0.065, 0.037 |
| energy (pJ/bit), total | 0.269 | 0.216 | 0.335 |
| CPU seconds: fit, transistor lane | 769, 2,666 | 709, 2,291 | 880, 2,679 |

Every lane row and the own rows sample_error and launch_error are met at the three corners. The clock share is a sixteenth of the clock lane's transmitter and receiver and of both sides of both dies' trunks, 0.51 mW at typical, against 0.5 mW in the plan's budget. In that run the agreement of the model with the transistors was worst at slow, 18.5 % against the 20 % row, because the model of that commit carried no crosstalk (61.7 ps of sampling margin against 52.1 ps on transistors). The model now carries the four neighbours' crosstalk at the data slicers and on both clock crossings (doc/model.md), and the README's results give its agreement from the current run. The CPU seconds were taken with the three lane benches and other work sharing the cores; the lane's transistor run took 1,565 to 1,748 CPU seconds without the trunks on the clean-clone CI run of 9745976.

## Delay line

Each slicer clock passes through its own delay line, the even line on ck and the odd line on ckb. A line is 28 equal inverter stages of 5-fin lvt devices followed by a two-inverter output buffer, so the output has the polarity of the input and both lines are read on rising edges. Every stage node carries the same bank of MOS capacitors, one-fin nmos_slvt units with the gate on the node and source and drain on the complement of a code bit. Bits 1 to 6 put 2^(k-1) units on every node (one instance with m = 2^(k-1)), and bit 0 puts one unit on 14 of the nodes, in adjacent pairs so that half of them load a rising edge and half a falling one. Bit k is therefore 14 x 2^k units spread evenly along the line. With c_k high the complement is low and the channel forms while the node is above threshold, so the bit adds load. Every unit is the same device at the same voltages, so the weights are binary at every corner and wire load, and because every node carries the same share of every bit, all nodes are equally loaded at every code and the curvature of delay against load cannot reverse a carry. No net is added for each bit and node. The complements are made inside the cell by one inverter a bit, with fins in proportion to the bit's weight (64 for bit 6), so every bit settles in about the same time after a code change. The line has 256 transistors.

The input of every fourth stage and of the output buffer is AC-coupled through 5 fF from the node before it and biased through 100 kohm from its own stage output, so those stages slice at the mean of a loaded node. Without this restore the receive trunk's duty error under mismatch closed the odd line's narrow pulse at code 127 at slow with doubled wires (failure note "Model: the odd line's pulse closed at slow with doubled wires"). The bias settles with a time constant of about 0.8 ns at slow, and the missing marker pulse of the delay benches moves it, so they hold their first code 3.5 ns after the marker (failure note "delay benches: the first code was read while the duty restore recovered").

The range of one node is its switched load over its drive, and the load a node can carry is set by settling: with every unit on, the node must still come close to its rail within half a clock period at slow with doubled wires. Smaller drivers with fewer units a node keep that time constant and give each unit more delay, while the power follows only the capacitance switched. The line therefore has more and smaller stages than the third design (8 fins and 127 units a node), 5 fins and 63 or 64 units a node. Stages of 4 fins reached further but reversed at the longest codes at slow. An off unit keeps its overlap and fringe capacitance, 0.023 fF a fin against 0.051 fF on (a standalone charge measurement of the unit at typical), so the insertion is about the range again plus the delay of the stages themselves.

| Port | Direction | Function |
|---|---|---|
| in | input | clock from clk_amp (ck or ckb) |
| c6 to c0 | input | delay code, c6 the most significant bit, high adds load |
| out | output | delayed clock to the slicer clock input |
| vdd, vss | supply | |

## Delay line results

The delay bench (benches/delay.sp) drives the 8 GHz clock at 150 mV peak to peak through the coupling network into clk_amp, which drives the first clk_dist segment of the trunk. The segment's tap drives both lines, the even line from tk and the odd line from tkb. Segments further out add only insertion delay, so one segment gives the lines the input edge that they see in the link. The segment's trunk wire ends on the next segment, and clk_amp also drives the other side's first segment, as in the trunk bench. The segments have a supply of their own, so the power figure counts the lines alone. Each output carries 1.1 fF of slicer clock input and its wire load, and tk and tkb carry their wire load as a receive tap does. The codes are counted up from 0 to 127 through 1 kohm with 10 ps edges, each held for 687.5 ps after 4.5 ns of settling, in one transient with a 3 ps ceiling on the time step, and 2 ps at fast, where 3 ps lost the time step. The run starts from set levels, ck at 0, ckb at vdd and the coupling capacitor at its mean charge, because the operating point of the self-biased amplifier chain does not converge. delay_post.py reads the waveforms and the timing that the deck writes beside them.

The delay of a code is taken on the last rising output edge of its hold, from tk or tkb at vdd/2 to the output at vdd/2, and a code whose measured edge entered the line before the code changed fails the run. The insertion is the delay at code 0. It is longer than one clock period, so the pad clock misses one pulse at 1 ns, and the gap that this leaves at the pad and at the line's input and output fixes which input edge the code 0 edge belongs to and which pad edge each input edge comes from. The gap also moves the bias of the lines' duty restore, so code 0 is held from 3.5 ns after it and read about 4.1 ns after it, five time constants of the restore at slow. Held from 2 ns, code 0 was read inside the recovery, and at slow with doubled wires the first step read 2.508 ps on the odd line and 0.384 ps on the even line. delay_post.py fails a timing file whose first code is held sooner than 3.5 ns after the marker. The pad delay runs from the pad crossing 0 V to the line output, through clk_amp, the segment and the line. Power is the supply power of both lines over the last two clock periods of a hold, at the code where it is largest, which is code 127 at every corner.

Figures from `signoff sim signoff/gait.toml delay --corner CORNER --at clkwire=1` and `--at clkwire=2` at each corner, one run at a time on the working tree of commit 7436781 with code 0 held from 4.5 ns (schematic). The first step is that from code 0 to code 1, and the other steps are the remaining 126 steps of the line. The range is that of the shorter line.

| Corner | clkwire | First step, even / odd (ps) | Other steps, even (ps) | Other steps, odd (ps) | Largest step (ps) | Range (ps) | Reversals | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 1 | 1.513 / 1.438 | 0.880 to 1.568 | 0.838 to 1.698 | 1.698, odd, code 37 to 38 | 155.8 | 0 | 414 |
| typical | 2 | 1.292 / 1.131 | 0.889 to 1.603 | 0.904 to 1.589 | 1.603, even, code 105 to 106 | 156.6 | 0 | 376 |
| slow | 1 | 1.237 / 1.345 | 0.876 to 1.862 | 1.018 to 1.642 | 1.862, even, code 64 to 65 | 173.0 | 0 | 410 |
| slow | 2 | 1.203 / 1.311 | 1.049 to 1.736 | 0.936 to 1.758 | 1.758, odd, code 95 to 96 | 172.7 | 0 | 467 |
| fast | 1 | 1.169 / 1.353 | 0.857 to 1.508 | 0.913 to 1.478 | 1.508, even, code 5 to 6 | 149.4 | 0 | 565 |
| fast | 2 | 0.985 / 0.932 | 0.942 to 1.483 | 0.930 to 1.432 | 1.483, even, code 25 to 26 | 149.9 | 0 | 553 |

Every first step lies within the range of the line's other steps. On the clean-clone CI run of commit 3ab3f94, with code 0 held from 2 ns, the largest step was 2.093 ps at slow and 2.508 ps at slow with clkwire 2, the latter the odd line's first step, and the range was 149.1 ps at fast. A run now takes 40,226 time points at 3 ps and 55,154 at 2 ps, 2.8 % more than with code 0 held from 2 ns. The CPU seconds are ngspice's elapsed time on a machine shared with other runs. Later, on a quieter machine, the same run at slow with clkwire 2 gave the same figures in 332 CPU seconds, and the bench of 7436781 with code 0 held from 2 ns took 334, with first steps of 0.341 ps (even) and 2.507 ps (odd) and every other step as in the table.

The step ceiling was chosen on earlier files of the line and the bench, with code 0 held from 2 ns. Figures from `signoff sim signoff/gait.toml delay --corner typical`, `--corner slow` and `--corner fast` (schematic), each of which runs its corner with clkwire 1 and 2. The rows with a 3 ps ceiling are from the files of commit a020e3e, and those with 2 ps from the files of commit 656b60b, which differ only in the ceiling. At fast the 3 ps runs lost their time step within the first nanosecond (delay-fast-timestep in doc/failures). Each figure is the worse of the two lines, and power is that of both lines at code 127. The deck now chooses its ceiling by the corner's supply, 2 ps at fast (0.735 V) and 3 ps at the others, and its runs at typical and slow with clkwire 1 and 2 on the working tree of commit 767c261 gave the 3 ps rows again in range, steps, reversals, duty and power, with 39,146 to 39,152 time points a run against 53,674 at 2 ps.

| Corner | clkwire | Ceiling (ps) | Range (ps) | Largest step (ps) | Smallest step (ps) | Reversals | Duty (%) | Insertion (ps) | Pad delay, code 0 / 127 (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 3 | 158.2 | 1.70 | 0.87 | 0 | 49.2 to 51.2 | 219.7 | 256.8 / 415.2 | 0.98 |
| typical | 2 | 3 | 158.1 | 1.64 | 0.94 | 0 | 48.7 to 50.9 | 233.7 | 276.8 / 435.2 | 1.02 |
| slow | 1 | 3 | 174.2 | 1.70 | 1.12 | 0 | 49.3 to 53.3 | 295.7 | 345.5 / 520.9 | 0.77 |
| slow | 2 | 3 | 172.2 | 1.61 | 1.10 | 0 | 48.5 to 53.7 | 319.5 | 379.0 / 553.2 | 0.81 |
| typical | 1 | 2 | 158.6 | 1.54 | 1.03 | 0 | 49.0 to 51.0 | 218.4 | 255.3 / 414.1 | 0.98 |
| typical | 2 | 2 | 158.4 | 1.46 | 1.04 | 0 | 48.7 to 50.8 | 232.7 | 275.3 / 434.0 | 1.01 |
| slow | 1 | 2 | 174.5 | 1.63 | 1.18 | 0 | 49.2 to 53.3 | 294.8 | 344.4 / 520.2 | 0.77 |
| slow | 2 | 2 | 172.6 | 1.61 | 1.15 | 0 | 48.6 to 53.6 | 318.5 | 377.9 / 552.4 | 0.80 |
| fast | 1 | 2 | 152.7 | 1.58 | 0.91 | 0 | 48.8 to 51.0 | 167.3 | 196.5 / 349.0 | 1.29 |
| fast | 2 | 2 | 152.5 | 1.49 | 0.94 | 0 | 48.6 to 51.0 | 176.4 | 208.8 / 361.1 | 1.33 |

The runs took 591 and 597 CPU seconds at typical and 451 and 444 at slow with the 3 ps ceiling, and 907 and 898 at typical, 1,016 and 1,004 at slow and 792 and 820 at fast with 2 ps, on a machine with every core busy (clkwire 1 and 2 in that order). Most of a bench run's CPU goes to the device models of the two lines.

With the lines on clk_amp's ck and ckb, as the bench had them before, the same commands on the working tree of commit 3065188 gave ranges within 0.2 ps of the 3 ps rows at typical and slow, largest steps within 0.08 ps, insertions within 0.5 ps and power within 0.01 mW, and with the 2 ps ceiling at every corner ranges within 0.2 ps, largest steps within 0.04 ps and insertions within 0.4 ps. From the pad to the line input the clock now takes 37 ps at typical and 50 ps at slow, where the clk_amp bench gives 25.7 and 35.1 ps from the pad to ck, and 43 and 59 ps with doubled wires. On that bench a 3 ps ceiling beside 2 ps moved the largest step by at most 0.27 ps and the range by at most 0.8 ps, left every code monotonic, and took 39,148 time points a run in place of 53,676. The carry benches keep the 2 ps ceiling, because their rows judge steps against zero.

The carry bench (benches/delay_carry.sp, bench delay_carry) is the same deck with the lines still on clk_amp's ck and ckb and only the codes on either side of each carry of bits 4 to 6 held in turn (15 and 16, 31 and 32, up to 111 and 112), 14.2 ns in place of 92.5 ns, with the first pair held from 4.5 ns as in the delay bench, and delay_carry_post.py reads each hold as delay_post.py reads a code. Its row delay_carry_monotonic counts the holds whose delay does not rise. At typical it printed 1.077 to 1.418 ps at the carries, 1.302 ps (even) and 1.242 ps (odd) at the first, from 15 to 16, and no reversal, in 68 CPU seconds (`signoff sim signoff/gait.toml delay_carry --corner typical` on the working tree of commit 7436781 with the first pair held from 4.5 ns, schematic). The same command also ran the crossed row's passives at 0.85 at typical, 1.011 to 1.384 ps and no reversal. With bit 4 at half its weight (the planted fault's patch applied to a copy of that tree) it printed 8 reversals and -9.291 ps at a carry. The planted fault aims at this bench, because the whole delay bench costs about 30 CPU minutes a corner.

## Delay line under mismatch

The carry bench is also run over ten fixed mismatch seeds at the fast corner, where the steps are smallest (benches/delay_mismatch.py, bench delay_mismatch). Each seed gives every device of clk_amp and of both lines its own threshold shift, drawn at 10 mV sigma from the seed and the device's instance path as the slicer_trim bench draws it (xeven.Nload6_n1, for example), so the two lines and the amplifier draw apart. The deck is benches/delay_carry.sp with the drawn cells in place of the plain ones, and its holds are read as delay_carry_post.py reads them. An instance with a multiplier draws one shift for all of its units, which weighs a large instance as heavily as a small one. The rows delay_carry_mismatch (no reversal in any seed) and delay_carry_seeds (at least 10) hold it.

Figures from `signoff sim signoff/gait.toml delay_mismatch --corner fast` (schematic) on the working tree of commit 3065188 with the bench added, the fourth line:

| Seed | Reversals | Smallest carry step (ps) | Largest carry step (ps) |
|---|---|---|---|
| 1 | 0 | 0.447 | 1.489 |
| 2 | 0 | 0.411 | 1.404 |
| 3 | 0 | 0.831 | 1.418 |
| 4 | 0 | 0.908 | 1.513 |
| 5 | 0 | 0.822 | 1.499 |
| 6 | 0 | 0.831 | 1.624 |
| 7 | 0 | 1.056 | 1.581 |
| 8 | 0 | 0.919 | 1.594 |
| 9 | 0 | 0.762 | 1.782 |
| 10 | 0 | 0.926 | 1.552 |

Without mismatch the carries step 1.07 to 1.42 ps at fast, so the worst seed takes away about 0.65 ps at the carry from 63 to 64. That carry moves the most load from the lower bits' units to bit 6's, and the spread of a carry grows with the root of the summed squares of the sizes of the instances that it switches. The run took 837 CPU seconds for the ten seeds, four at a time on a shared machine, and 723 in the clean-clone run of 956b8e3, which gave the same figures. The bench with its runs moved onto the runner of benches/spice.py gave the same figures again, and the same delay_timing.txt for every seed, in 888 CPU seconds on a loaded machine (the same command on commit e98750d).

With the first pair held from 4.5 ns (failure note "delay benches: the first code was read while the duty restore recovered"), the same command on the working tree of commit 7436781 gave no reversal in any seed and a smallest carry step of 0.414 ps, at the carry from 63 to 64 of seed 2's odd line, in 653 CPU seconds for the ten seeds. The first carry, from 15 to 16, lies within the range of the line's other six carries in every seed and line but seed 9's odd line, where it is 1.004 ps against 1.020 to 1.807 ps.

| Seed | Reversals | Smallest carry step (ps) | Largest carry step (ps) | First carry, even / odd (ps) |
|---|---|---|---|---|
| 1 | 0 | 0.631 | 1.438 | 1.212 / 1.303 |
| 2 | 0 | 0.414 | 1.548 | 1.160 / 1.382 |
| 3 | 0 | 0.836 | 1.475 | 1.085 / 0.889 |
| 4 | 0 | 0.964 | 1.667 | 1.306 / 1.208 |
| 5 | 0 | 0.805 | 1.405 | 1.291 / 1.124 |
| 6 | 0 | 0.848 | 1.783 | 1.292 / 1.376 |
| 7 | 0 | 1.170 | 1.593 | 1.265 / 1.472 |
| 8 | 0 | 0.955 | 1.578 | 1.304 / 1.001 |
| 9 | 0 | 1.004 | 1.807 | 1.177 / 1.004 |
| 10 | 0 | 1.072 | 1.434 | 1.266 / 1.263 |

## Supply sensitivity

Supply noise on the clock path moves the sampling instant and is not tracked by the data, because the clock passes clk_amp, the receive trunk and a delay line after the pad, and on the transmit die the lane under test launches from the far tap of its trunk while the clock lane launches from the centre. The supply bench (benches/supply.py, bench supply of signoff/studies.toml, which includes the project's configuration and is run by `make supply`, outside CI) measures these delays with every supply of one die 1 % below and 1 % above the corner's, in two runs, and gives each as its change over the change in supply, in ps per mV. A negative figure is a delay that shortens as the supply rises. The devices are nominal, with no mismatch draw and no seed.

The receive deck is the fit's clock-path run with the lines held at static codes. The transmit die, at the corner's supply, drives the clock lane from its trunk's centre through the clock line to rxpad_clk. The receive die has clk_amp with its bias, one trunk side of 8 segments with every other tap loaded as in the lane, both lines at the far tap, and the clock gates of both slicers on the line outputs, and all of its supplies (vdd_rxc, vdd_trunk_rx, vdd_load and vdd_dl) move together. The codes 0, 64 and 127 are held in turn on both lines, the first for 6 ns and the others for 5 ns, and each is read over the launches of 8 periods that end 1 ns before its hold ends. Every pad edge is followed node by node through ck or ckb, the segments' outputs, the far tap, every fourth stage of the line and the line output, so the delays are whole and not folded into a period. The slicers sample on the rising edge of cke and cko, which follows the pad's rising edge through ck on the even line and its falling edge through ckb on the odd line. The falling output edges move within 0.01 ps per mV of the rising ones at every corner, code and line. The delay of a code must not drift by more than 0.1 ps between the first and second half of its launches, and it drifted by at most 0.022 ps. The data path on the receive die, from rxpad through rx_coupling to the slicer input, is passive and was not measured. The slicers' own decision time against their supply and the loads of rx_retime and rx_div on cke and cko are not in the deck.

The transmit deck has the trunk side from the centre to the far tap with every other tap loaded, the lane's first tx_div2, last tx_mux2 and tx_driver at the far tap, and the clock lane at the centre, with both pads into 50 ohm and the 8 GHz source, which stands for the PLL on the same die, at the moved supply. The multiplexer takes static inputs, the even one high and then the odd one, so the data pad toggles like the clock pad and each edge at the centre is read with a rising and a falling data edge. The figure is the data pad's delay from an edge at the centre less the clock pad's delay from the same edge. Either run's high level on a full-swing output (the line outputs, the transmit far tap) must rise by at least half the supply step from the low run to the high one, which catches swapped runs or supplies.

Figures from `make supply` (`signoff sim signoff/studies.toml supply --corner typical,slow,fast -j 1`, then benches/supply_table.py, which writes build/supply_table.md) on commit f85e2c9 (schematic), the rising (sampling) edge:

| Corner | Code | Even: pad to cke | clk_amp | Trunk | Line | Odd: pad to cko | clk_amp | Trunk | Line | Pad to slicer clock (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | -0.649 | -0.053 | -0.238 | -0.358 | -0.649 | -0.046 | -0.242 | -0.361 | 415 |
| typical | 64 | -0.719 | -0.054 | -0.238 | -0.428 | -0.722 | -0.046 | -0.243 | -0.434 | 494 |
| typical | 127 | -0.804 | -0.054 | -0.238 | -0.513 | -0.806 | -0.046 | -0.242 | -0.517 | 572 |
| slow | 0 | -0.976 | -0.078 | -0.377 | -0.521 | -0.982 | -0.068 | -0.388 | -0.526 | 569 |
| slow | 64 | -1.065 | -0.078 | -0.377 | -0.609 | -1.071 | -0.068 | -0.389 | -0.615 | 659 |
| slow | 127 | -1.122 | -0.079 | -0.377 | -0.666 | -1.126 | -0.068 | -0.388 | -0.670 | 744 |
| fast | 0 | -0.410 | -0.033 | -0.143 | -0.234 | -0.418 | -0.027 | -0.149 | -0.242 | 316 |
| fast | 64 | -0.454 | -0.033 | -0.144 | -0.277 | -0.461 | -0.027 | -0.150 | -0.284 | 391 |
| fast | 127 | -0.496 | -0.033 | -0.144 | -0.319 | -0.506 | -0.027 | -0.150 | -0.329 | 466 |

The receive figures are in ps per mV of the receive supply. A slow change of the receive supply after training moves the sampling instant by these figures too, and the trained codes do not follow it (logic manual, Start-up). The delays in the last column of each table are those of the low run, the even line's on the receive die and those of the rising pair on the transmit die. On the transmit die, in ps per mV of the transmit supply, the ranges are over the four pairs of centre edge and data edge:

| Corner | Trunk to far tap | Lane, tap to txpad | Clock lane to txpad_clk | Data pad against clock pad | Trunk delay (ps) |
|---|---|---|---|---|---|
| typical | -0.243 to -0.244 | -0.045 to -0.053 | -0.046 to -0.048 | -0.241 to -0.248 | 173 |
| slow | -0.377 to -0.379 | -0.067 to -0.075 | -0.068 to -0.069 | -0.376 to -0.384 | 239 |
| fast | -0.143 to -0.146 | -0.028 to -0.032 | -0.029 to -0.030 | -0.143 to -0.145 | 133 |

The allowed noise takes the supply noise as slow against the path's delay, so a delay moves by its sensitivity times the supply's deviation, and gives the whole of the margin row's 0.5 ps rms of clock-to-data jitter to it. A die alone may carry 0.5 ps over its worst figure (the worse line at its worst code on the receive die, code 127 at every corner, and the worst edge pair on the transmit die). Both dies together, with independent noise of equal rms, may carry 0.5 ps over the root of the sum of the squares of the two figures.

| Corner | Receive, worst (ps/mV) | Transmit, worst (ps/mV) | Receive die alone (mV rms) | Transmit die alone (mV rms) | Both dies (mV rms) | Both dies at code 64 (mV rms) |
|---|---|---|---|---|---|---|
| typical | -0.806 | -0.248 | 0.62 | 2.01 | 0.59 | 0.65 |
| slow | -1.126 | -0.384 | 0.44 | 1.30 | 0.42 | 0.44 |
| fast | -0.506 | -0.145 | 0.99 | 3.45 | 0.95 | 1.03 |

The margin row's jitter therefore holds only for 0.42 mV rms of independent noise on each die at slow, and for 0.59 mV at typical. The plan's estimates agree at typical. clk_amp and one line move by 0.41 to 0.57 ps per mV over codes 0 to 127 here, against 0.44 to 0.56 over codes 15 to 112 on the carry deck without the trunk. The receive trunk adds 0.24 ps per mV, the transmit die gives 0.25 ps per mV against about 0.29, and the receive die comes to 0.72 ps per mV at code 64 against about 0.8, which allows 0.69 mV rms on its own and 0.65 mV on both dies against about 0.6. Slow is the worst corner, at 1.13 ps per mV on the receive die. The model's margin against added sampling-edge jitter of up to 3 ps rms, and against this noise on each die, is scanned by `make wires` (doc/wires_doubled.md, Margin against jitter and supply noise): the margin row's 0.25 UI holds up to 1.88, 2.93 and 4.71 mV rms on each die at slow, typical and fast. Each corner took 415 to 497 CPU seconds of ngspice (two receive runs of 189 to 227 s and two transmit runs of about 20 s, three at a time) and 189 to 227 s of wall time, and the whole target 625 s of wall time, on a machine shared with other runs.

## Earlier designs

Three designs came before this one. The first had sixteen stages with transmission-gate switches on the signal side and AC-coupled restore nodes, whose 0.5 ns settling lagged the code changes and whose switch asymmetry grew a duty error until the pulse closed at slow. The second had binary-weighted capacitors switched at their ground side, each on a plate net of its own, and the plates' wire loads unbalanced the binary weights (largest step 14.3 ps, 51.6 ps of range at fast). The third had the present MOS capacitor units on twelve stages of 8 fins, 127 units to a node, and met every delay row with 79.6 to 87.2 ps of range, too short for training to find a window that fails on both sides. A first cut of the present line with 4-fin stages reversed at the longest codes at slow, and its delay outran the bench's three-period hold. The notes delay_line-first-cut, delay_line-plate-wire-load, delay_line-four-fin-saturation and delay_line-long-line-bench in doc/failures give the causes and fixes. The fourth design has 256 instances a line, twice the plan's 128, and costs about 45 % of CI's CPU (delay_line-fourth-design-cost). Four tries at a fifth design within 128 instances missed their carries at one corner or more, and none is built (delay_line-fifth-design-attempts).
