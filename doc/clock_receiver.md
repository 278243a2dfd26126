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

Each slicer clock passes through its own delay line, the even line on ck and the odd line on ckb. A line is twelve equal inverter stages of 8-fin lvt devices followed by a two-inverter output buffer, so the output has the polarity of the input and both lines are read on rising edges. Every stage node carries the same bank of MOS capacitors: for bit k, 2^k one-fin nmos_slvt units (one instance with m = 2^k) with the gate on the node and source and drain on the complement of c_k. With c_k high the complement is low and the channel forms while the node is above threshold, so the bit adds load, and because every unit is the same device at the same voltages the weights are binary at every corner and wire load. No net is added for each bit and node. The complements are made inside the cell by one inverter a bit, with fins in proportion to the bit's weight, so every bit settles in about the same time after a code change. Twelve stages of eight fins are the smallest that kept the pulse at slow with doubled wires and every unit on. The line has 126 transistors.

| Port | Direction | Function |
|---|---|---|
| in | input | clock from clk_amp (ck or ckb) |
| c6 to c0 | input | delay code, c6 the most significant bit, high adds load |
| out | output | delayed clock to the slicer clock input |
| vdd, vss | supply | |

## Delay line results

The delay bench (benches/delay.sp) drives the 8 GHz clock at 150 mV peak to peak through the coupling network into clk_amp, which feeds both lines. Each output carries 1.1 fF of slicer clock input and its wire load. The codes are counted up from 0 to 127 through 1 kohm with 10 ps edges, each held for 375 ps (three clock periods) after 2 ns of settling, in one transient. The delay of a code is taken on the last rising output edge of its hold, from ck or ckb at vdd/2 to the output at vdd/2. The run starts with ck at 0 and ckb at vdd, because the operating point of the self-biased amplifier chain does not converge. delay_post.py reads the waveforms and the timing that the deck writes beside them. Each figure is the worse of the two lines, from `signoff run signoff/gait.toml` (bench delay, all corners, clkwire 1 and 2) on a clean clone of commit 13a29c7.

| Corner | clkwire | Range (ps) | Largest step (ps) | Reversals | Duty (%) | Both lines at code 64 (mW) |
|---|---|---|---|---|---|---|
| typical | 1 | 82.6 | 0.78 | 0 | 49.4 to 52.0 | 0.68 |
| typical | 2 | 82.6 | 0.78 | 0 | 49.2 to 52.7 | 0.70 |
| slow | 1 | 87.2 | 0.88 | 0 | 47.3 to 53.8 | 0.55 |
| slow | 2 | 86.0 | 0.90 | 0 | 46.6 to 54.3 | 0.57 |
| fast | 1 | 79.6 | 0.75 | 0 | 49.6 to 52.5 | 0.87 |
| fast | 2 | 80.1 | 0.75 | 0 | 49.5 to 52.4 | 0.89 |

The insertion, the delay at code 0 from the line's input, is read modulo one clock period: the amplifier's start-up swallows edges, so the bench cannot count which period it lies in. At typical it is below one period, 107 ps on the even line. Each node carries the off capacitance of 127 fins (about 0.023 fF a fin), so the insertion is well above the 60 ps of the budget, which this design does not meet.

## Earlier designs

Two earlier designs missed the delay rows. The first had sixteen stages with transmission-gate switches on the signal side and AC-coupled restore nodes, whose 0.5 ns settling lagged the code changes and whose switch asymmetry grew a duty error until the pulse closed at slow. The second had binary-weighted capacitors switched at their ground side, each on a plate net of its own, and the plates' wire loads unbalanced the binary weights (largest step 14.3 ps, 51.6 ps of range at fast). doc/failures/delay_line-first-cut.md and doc/failures/delay_line-plate-wire-load.md give the causes and fixes.
