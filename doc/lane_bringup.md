# Lane bring-up

The lane was first closed at typical with every active cell as a behavioural stand-in (lane/standin/behavioural.sp), and the cells were then put in as transistors one group at a time. rx_coupling and rx_bias are passive and were real from the start. Each step is a run of `make bringup TAG=... CELLS="..."`, which runs the lane bench (benches/lane.py) on a netlist of stand-ins and the named cells, with the same stream, channel, sweep and measurements as the signed-off run. Its figures are in build/bringup/TAG/ and are not signed off. Where a step broke the lane, a note in doc/failures/ gives the cause and the fix.

| Step | Transistor cells | Bits compared | Errors | Eye height mV | Eye width UI | Centre error ps | Wander mV |
|---|---|---|---|---|---|---|---|
BRINGUP_ROWS

The stand-ins draw no supply current, so the energy of a step counts only its transistor cells and is not listed.
