# Clock receiver

## Delay line

Each slicer clock passes through its own delay line, the even line on ck and the odd line on ckb. A line is ten equal inverter stages of 12-fin lvt devices followed by a two-inverter output buffer (12 and 8 fins), so the output has the polarity of the input and both lines are read on rising edges. Every stage node carries the same switched load. For bit k the node drives a capacitor of 2^k x 0.07 fF onto its own plate, and an nMOS switch of 2^k one-fin units (one instance with m = 2^k) ties that plate to vss while c_k is high. With code c every node carries c x 0.07 fF more than at code 0, so each stage slows by the same amount and the delay rises with the code. The switch sits on the ground side of the capacitor, so the load is the same on the rising and falling edges of a node. An open switch leaves its plate floating behind the off capacitance of the switch and the plate wire.

There is no decoding, no restore node and no resistor in the line. A code change takes effect as soon as the code nets have settled, and each code net carries 1,270 fins of switch gate per line. The line has 94 transistors.

| Port | Direction | Function |
|---|---|---|
| in | input | clock from clk_amp (ck or ckb) |
| c6 to c0 | input | delay code, c6 the most significant bit, high adds load |
| out | output | delayed clock to the slicer clock input |
| vdd, vss | supply | |

## Delay line results

The delay bench (benches/delay.sp) drives the 8 GHz clock at 150 mV peak to peak through the coupling network into clk_amp, which feeds both lines. Each output carries 1.1 fF of slicer clock input and its wire load. The codes are counted up from 0 to 127 through 1 kohm with 10 ps edges, each held for 250 ps after 2 ns of settling, in one transient. The delay of a code is taken on the last rising output edge of its hold, from ck or ckb at vdd/2 to the output at vdd/2. The operating point of the self-biased amplifier chain does not converge, so the run starts with ck at 0 and ckb at vdd. delay_post.py reads the waveforms and the timing that the deck writes beside them. Each figure below is the worse of the two lines, from `signoff sim signoff/gait.toml delay --corner CORNER`, which runs clkwire 1 and 2.

| Corner | clkwire | Insertion (ps) | Range (ps) | Largest step (ps) | Reversals | Duty (%) | Power of both lines at code 64 (mW) |
|---|---|---|---|---|---|---|---|
| typical | 1 | 57.1 | 88.6 | 8.82 | 2 | 48.8 to 53.7 | 0.68 |
| typical | 2 | 65.2 | 83.5 | 10.66 | 2 | 48.8 to 53.0 | 0.72 |
| slow | 1 | 80.3 | 139.5 | 10.55 | 3 | 46.7 to 56.4 | 0.64 |
| slow | 2 | 94.1 | 129.3 | 14.30 | 4 | 46.1 to 57.3 | 0.68 |
| fast | 1 | 42.6 | 51.6 | 3.03 | 0 | 48.2 to 54.5 | 0.72 |
| fast | 2 | 47.2 | 48.6 | 4.52 | 0 | 48.7 to 53.8 | 0.75 |

Delay from the pad (0 V crossing) to the even line output at typical, clkwire 1:

| Code | 0 | 32 | 64 | 96 | 127 |
|---|---|---|---|---|---|
| Delay (ps) | 83.1 | 106.3 | 133.9 | 154.2 | 172.2 |

## Delay line limits

The line does not meet its step, monotonicity and range rows. The largest steps come at the carries into bits 5 and 6 (typical: 4.1 ps at code 31 to 32 and 8.8 ps at 63 to 64, against about 0.25 ps for bit 0). Each plate carries its own 0.15 fF wire load, which is twice the unit capacitor, so an open bit still loads its node through the series pair. That residual is a fixed amount per plate rather than a fixed fraction of the bit, so the low bits lose most of their weight and the steps at the carries grow. The error grows with clkwire.

The reversals follow the same carries (typical, even line: -3.2 ps from code 64 to 65). In a standalone run at typical with the code nets driven through 10 ohm instead of 1 kohm the reversal shrinks to -0.9 ps, so most of it is the 1 kohm driving 1,280 fins of gate on c6 (both lines) and the rest is the settling of the plates that have just opened.

The range at fast is bounded by the slow corner. At slow with clkwire 2 the output pulse closes once a 12-fin stage carries about 9 fF of switched load, because the node no longer settles within half a period and the duty error of ck grows along the line. In a standalone run of the same bench with 0.12 fF units the odd line lost its pulse at code 70 there. The step at slow is about 2.7 times the step at fast, so 0.07 fF units give 129 ps at slow and only 49 ps at fast.
