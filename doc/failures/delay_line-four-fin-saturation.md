# delay_line: four-fin stages reversed at the longest codes

The first try at the fourth design had 24 stages of 4-fin lvt inverters with the third design's units halved on each node (bits 1 to 6 with 2^(k-1) units on every node, bit 0 one unit on 12 nodes), so each node kept the third design's time constant while the line gained twice the nodes. At typical it gave 169 ps of range with 1.2 to 1.6 ps steps, but at slow with doubled wires the step from code 126 to 127 was -0.8 ps and the duty cycle moved to 47.5 and 54.5 % at those codes. With every unit on, each node no longer reached the rail within half a period, so the next edge started from a lower level and more load made the line faster.

The stages now have 5 fins. The same 24 nodes at slow with doubled wires then stepped 1.28 ps from 126 to 127 with the duty cycle at 50.9 %, and the lost range is won back with more stages. With 26 stages the fast corner gave 141.8 ps, too close to 140 ps, so the line has 28.

Seen in standalone transients of one line behind the coupling network and clk_amp, holding codes 0, 1, 15, 16, 31, 32, 63, 64, 126 and 127 for 625 to 750 ps each, at typical, at fast, and at slow with clkwire 2.
