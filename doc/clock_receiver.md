# Clock receiver

The forwarded 8 GHz clock arrives through the same pad, termination and 200 fF coupling capacitor as the data (rx_coupling), so it sits at vb with 150 to 300 mV peak to peak. clk_amp turns it into full-swing true and complement clocks, and one delay line for each edge places the slicers' sampling instants.

## Clock amplifier

clk_amp is a self-biased inverter with a 10 kohm feedback resistor, a quarter of the 40 kohm bias resistor of the coupling network, so the amplifier's own trip point sets the input level. A second gain stage follows, and the true output passes a transmission gate that matches the delay of the complement path's extra inverter, so ck and ckb cross together. ck rises with the pad clock.

| Port | Direction | Function |
|---|---|---|
| in | input | coupled clock from rx_coupling |
| ck, ckb | output | full-swing clock and complement, to the even and odd delay lines |
| vdd, vss | supply | |

Figures from `signoff run signoff/gait.toml` (bench clk_amp) on a clean clone of commit 13a29c7, 150 mV peak to peak at 8 GHz at the pad:

| Corner | Swing, worse output (mV) | ck to ckb skew (ps) | Power (mW) | Pad to ck delay (ps) |
|---|---|---|---|---|
| typical | 745 | 0.89 | 0.047 | 25.7 |
| slow | 695 | 1.26 | 0.040 | 35.1 |
| fast | 790 | 0.62 | 0.060 | 19.6 |

## Delay line

Each slicer clock passes through its own delay line, the even line on ck and the odd line on ckb. A line is 28 equal inverter stages of 5-fin lvt devices followed by a two-inverter output buffer, so the output has the polarity of the input and both lines are read on rising edges. Every stage node carries the same bank of MOS capacitors, one-fin nmos_slvt units with the gate on the node and source and drain on the complement of a code bit. Bits 1 to 6 put 2^(k-1) units on every node (one instance with m = 2^(k-1)), and bit 0 puts one unit on 14 of the nodes, in adjacent pairs so that half of them load a rising edge and half a falling one. Bit k is therefore 14 x 2^k units spread evenly along the line. With c_k high the complement is low and the channel forms while the node is above threshold, so the bit adds load. Every unit is the same device at the same voltages, so the weights are binary at every corner and wire load, and because every node carries the same share of every bit, all nodes are equally loaded at every code and the curvature of delay against load cannot reverse a carry. No net is added for each bit and node. The complements are made inside the cell by one inverter a bit, with fins in proportion to the bit's weight (64 for bit 6), so every bit settles in about the same time after a code change. The line has 256 transistors.

The range of one node is its switched load over its drive, and the load a node can carry is set by settling: with every unit on, the node must still come close to its rail within half a clock period at slow with doubled wires. Smaller drivers with fewer units a node keep that time constant and give each unit more delay, while the power follows only the capacitance switched. The line therefore has more and smaller stages than the third design (8 fins and 127 units a node), 5 fins and 63 or 64 units a node. Stages of 4 fins reached further but reversed at the longest codes at slow. An off unit keeps its overlap and fringe capacitance, 0.023 fF a fin against 0.051 fF on (a standalone charge measurement of the unit at typical), so the insertion is about the range again plus the delay of the stages themselves.

| Port | Direction | Function |
|---|---|---|
| in | input | clock from clk_amp (ck or ckb) |
| c6 to c0 | input | delay code, c6 the most significant bit, high adds load |
| out | output | delayed clock to the slicer clock input |
| vdd, vss | supply | |

## Delay line results

The delay bench (benches/delay.sp) drives the 8 GHz clock at 150 mV peak to peak through the coupling network into clk_amp, which feeds both lines. Each output carries 1.1 fF of slicer clock input and its wire load. The codes are counted up from 0 to 127 through 1 kohm with 10 ps edges, each held for 687.5 ps after 2 ns of settling, in one transient with a 2 ps ceiling on the time step. The run starts from set levels, ck at 0, ckb at vdd and the coupling capacitor at its mean charge, because the operating point of the self-biased amplifier chain does not converge. delay_post.py reads the waveforms and the timing that the deck writes beside them.

The delay of a code is taken on the last rising output edge of its hold, from ck or ckb at vdd/2 to the output at vdd/2, and a code whose measured edge entered the line before the code changed fails the run. The insertion is the delay at code 0. It is longer than one clock period, so the pad clock misses one pulse at 1 ns, and the gap that this leaves at the line's input and output fixes which input edge the code 0 edge belongs to. Power is the supply power of both lines over the last two clock periods of a hold, at the code where it is largest, which is code 127 at every corner.

Figures from `signoff sim signoff/gait.toml delay --corner fast`, `--corner slow` and `--corner typical` (schematic), each of which runs its corner with clkwire 1 and 2; the fast and slow runs used the files of commit 7471ae7 and the typical run those of d613da9, whose cell differs only in comments. Each figure is the worse of the two lines, and power is that of both lines at code 127.

| Corner | clkwire | Range (ps) | Largest step (ps) | Smallest step (ps) | Reversals | Duty (%) | Insertion (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 1 | 158.5 | 1.50 | 1.01 | 0 | 49.3 to 51.6 | 218.3 | 0.98 |
| typical | 2 | 158.4 | 1.47 | 1.03 | 0 | 49.2 to 51.4 | 232.4 | 1.01 |
| slow | 1 | 174.4 | 1.62 | 1.15 | 0 | 49.2 to 53.3 | 294.6 | 0.77 |
| slow | 2 | 172.6 | 1.62 | 1.12 | 0 | 48.9 to 53.9 | 318.4 | 0.80 |
| fast | 1 | 152.5 | 1.55 | 0.88 | 0 | 49.3 to 51.5 | 167.4 | 1.29 |
| fast | 2 | 152.5 | 1.46 | 0.96 | 0 | 49.1 to 51.6 | 176.1 | 1.33 |

The insertion at typical is 218.3 ps on the even line and 218.1 ps on the odd line, and the pad to slicer clock delay at code 0 is 243.5 ps on the even line. The longest delay from the pad, at slow with doubled wires and code 127, is 534.9 ps. A bench run took 19 to 22 CPU minutes (about 22 at typical), most of it in the device models of the two lines.

The carry bench (benches/delay_carry.sp, bench delay_carry) is the same deck with only the codes on either side of each carry of bits 4 to 6 held in turn (15 and 16, 31 and 32, up to 111 and 112), 11.7 ns in place of 90 ns, and delay_carry_post.py reads each hold as delay_post.py reads a code. Its row delay_carry_monotonic counts the holds whose delay does not rise. At typical it printed 1.18 to 1.40 ps at the carries and no reversal in 176 CPU seconds (`signoff sim signoff/gait.toml delay_carry --corner typical`, schematic), and with bit 4 at half its weight (the planted fault's patch applied to a copy) 8 reversals and -9.4 ps at a carry. The planted fault aims at this bench, because the whole delay bench costs about 20 CPU minutes a corner.

## Earlier designs

Three designs came before this one. The first had sixteen stages with transmission-gate switches on the signal side and AC-coupled restore nodes, whose 0.5 ns settling lagged the code changes and whose switch asymmetry grew a duty error until the pulse closed at slow. The second had binary-weighted capacitors switched at their ground side, each on a plate net of its own, and the plates' wire loads unbalanced the binary weights (largest step 14.3 ps, 51.6 ps of range at fast). The third had the present MOS capacitor units on twelve stages of 8 fins, 127 units to a node, and met every delay row with 79.6 to 87.2 ps of range, too short for training to find a window that fails on both sides. A first cut of the present line with 4-fin stages reversed at the longest codes at slow, and its delay outran the bench's three-period hold. The notes delay_line-first-cut, delay_line-plate-wire-load, delay_line-four-fin-saturation and delay_line-long-line-bench in doc/failures give the causes and fixes.
