# delay_line: fifth-design attempts within 128 instances

A line of 128 device instances cannot keep the fourth design's rule that every stage node carries its own share of every code bit. A node's range is capped by settling. With every unit on, the node must reach its rail within half a clock period at slow with doubled wires, which gives about 5.4 ps a node at fast with the present units, so 26 to 28 loaded nodes are needed for 140 ps at fast (26 gave 141.8 ps on the fourth design). Their inverters, the output stage and the seven code complements then take 72 to 74 instances, which leaves about 54 for the loads, two a node. Three arrangements of two instances a node and one of thermometer segments were tried, and none kept its carries at every corner.

| Try | Arrangement | Result |
|---|---|---|
| 1 | 27 loaded nodes, bit 6 on every node, bit 5 on 14 nodes, bit 4 on 6 and bits 0 to 3 on the rest | the output stage count was odd, so the line inverted; the run showed that a unit on a node that falls on the measured edge adds about 2.3 times the delay of one on a rising node (0.10 against 0.044 ps a fin at fast) |
| 2 | 28 loaded nodes in pairs of opposite edges, bit 6 on every node sized so that every node carries 65 fins with all bits on, bits 4 and 0 to 3 concentrated on a few pairs | at fast the carries stepped 3.4 ps (15 to 16) and 5.6 ps (31 to 32); at slow with doubled wires 15 to 16 stepped 3.6 ps and 95 to 96 reversed by 1.9 ps |
| 3 | 28 loaded nodes, each with a bit 6 unit and one unit of bit 5, bit 4 or bits 0 to 3, in sets of equal size so that the major carries move load between the same two levels; bits 4 to 6 a half, one and two steps heavy; bits 0 and 1 as pmos units on the code ports | 155 ps at fast and 161 ps at typical, but 63 to 64 stepped 2.2 ps at fast, 7.3 ps at typical and 6.6 ps at slow with doubled wires, 95 to 96 only 0.08 ps at fast, and 126 to 127 4.4 ps at slow with doubled wires |
| 4 | 24 loaded nodes in four interleaved groups of three pairs: one group carries bits 0 to 4 on every node, and each of the others one unit of 73 fins a node, switched by a thermometer decode of bits 5 and 6 (a nor, an inverter and a nand), 120 instances | 149.6 ps at fast and 149.5 ps at typical, but at slow with doubled wires the nodes no longer settled with 70 to 73 fins on 5-fin stages: the steps 63 to 64, 95 to 96 and 126 to 127 reversed (down to -9.5 ps) and the duty cycle reached 91 %; at typical the same fine codes added 35.7 ps with one segment on and 43.7 ps with two, because each stage's delay also follows the load on the node before it, which belongs to another group |

Tries 2 to 4 fail for the same reason. A node's delay rises faster than its load, so a bit adds more delay on a node that already carries other units: at typical in try 3 the same 31 lower codes added 34.4 ps with bit 5 on and 39.4 ps with bit 6 on. The weights then depend on which bits share a node, and the curvature changes with the corner, so no sizing holds the carries at all three.

The units' own mismatch also grows as they become fewer and larger. On the fourth line at fast, 10 mV on all 28 bit-6 units moved bit 6 by 1.55 ps (2.0 %). The same shift moved nmos_lvt units by 3.0 %, nmos_rvt by 3.6 % and pmos_slvt by 2.1 %, so the slvt unit is already the least sensitive. The spread of a carry grows with the root of the summed squares of its instances' sizes. With mismatch on the loads alone, the fourth line's step from 63 to 64 at fast (1.07 ps without mismatch) came to 0.32 to 0.97 ps over two seeds, and with mismatch on the stage inverters alone it moved by at most 0.2 ps.

Separate groups of nodes also leave the carries open to the stage inverters' own mismatch, which the shared-node rule cancels. On the fourth line at fast, 10 mV on the nmos of the 14 odd stages moved bit 6 by 1.41 ps, about 0.1 ps a node for 32 fins, so two groups of 6 to 14 nodes that trade load at a carry differ by 0.4 to 0.6 ps rms from their inverters alone, against steps of about 1.1 ps. Within 128 instances the carries of bits 4 to 6 therefore need a structure whose upper steps are monotonic by construction, such as a coarse chain of buffers with an interpolator between adjacent taps, and the fifth design is not built.

Seen in standalone transients of both lines behind the coupling network and clk_amp, with codes 0, 1, 15, 16, 31, 32, 63, 64, 95, 96, 126 and 127 (or the carry codes) held for 687.5 ps each after 2 ns of settling, at typical, at fast, and at slow with clkwire 2, and with delvtrand drawn as the slicer_trim bench draws it. The script that wrote these decks is not in the repository.
