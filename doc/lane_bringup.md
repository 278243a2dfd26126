# Lane bring-up

The lane was first closed at typical with every active cell as a behavioural stand-in (lane/standin/behavioural.sp), and the cells were then put in as transistors one group at a time. rx_coupling and rx_bias are passive and were real from the start. Each step is a run of `make bringup TAG=... CELLS="..."`, which runs the lane bench (benches/lane.py) on a netlist of stand-ins and the named cells, with the same stream, channel, sweep and measurements as the signed-off run. Each step ran the lane bench as it stood at the time. Its figures are in build/bringup/TAG/ and are not signed off. Where a step broke the lane, a note in doc/failures/ gives the cause and the fix.

| Step | Transistor cells | Bits compared | Errors | Eye height mV | Eye width UI | Centre error ps | Wander mV |
|---|---|---|---|---|---|---|---|
| standin | none | 416 | 0 | 221.6 | 0.900 | 9.2 | 7.6 |
| tx, first | tx_mux2, tx_div2, tx_driver | 448 | 105 | -240.9 | 0.671 | 4.0 | 28.4 |
| tx | tx_mux2, tx_div2, tx_driver | 440 | 0 | 228.5 | 0.901 | 3.6 | 9.5 |
| sampler | tx, slicer, rx_retime | 440 | 0 | 223.3 | 0.904 | 1.8 | 9.3 |
| deser | tx, rx_div, deser4 | 440 | 0 | 221.7 | 0.903 | 9.8 | 9.7 |
| clockpath | tx, clk_amp, delay_line (first design) | 416 | 0 | 221.9 | 0.902 | 1.0 | 8.9 |
| datapath | tx, slicer, rx_retime, rx_div, deser4 | 416 | 0 | 223.7 | 0.905 | 1.6 | 9.1 |
| all | every cell (delay_line second design) | 416 | 0 | 226.6 | 0.905 | 15.0 | 9.4 |

The stand-ins draw no supply current, so the energy of a step counts only its transistor cells and is not listed.

The stand-in delay line spans about 50 ps, under one UI, so the steps with it in place could not centre every phase (standin, deser). The first steps changed the serialiser's input timing (doc/failures/lane-serialiser-input-late.md), and the `all` run showed that the clock-path sweep read unsettled codes (doc/failures/lane-sweep-code-settling.md). The tx, sampler and deser steps ran 64 frames and compared from 6 ns, the others 58 frames from 4.5 ns, so their bit counts differ. The first tx step changed its inputs after their window, and its eye height is negative because it is taken against the bits sent.
