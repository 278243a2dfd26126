# delay benches: the first edge after the marker runs fast

Both delay benches (benches/delay.sp and benches/delay_carry.sp) leave one clock pulse out at 1 ns, and the post script ties each line's output edges to their input edges through the gap that the missing pulse leaves at both ends. The delay of the edge that ends the gap at the output was the reference for the first code's hold, which had to lie within a quarter period (31.25 ps) of it. At ss, 0.665 V and 110 C with passives at 0.85, one of the crossed corners (doc/crossed_corners.md), delay_carry stopped with "even line, code 0: delay jumps from 266.3 to 299.3 ps, an edge was lost". No edge was lost. The edge after the gap crossed the even line in 266 ps, the next ones in 291, 304 and 302 ps, and the line settled at about 300 ps. The fourth line restores its duty through small coupling capacitors at every fourth stage, and the likely cause is that after the long low of the missing pulse the first edge finds them off their steady charge; the line's inner nodes were not probed to confirm it.

The post script (delay_post.tracked_delay) now carries the reference edge by edge from the marker to the first code, each edge matched to the input edge nearest the delay of the edge before it within a quarter period, so a gradual recovery passes and a lost edge still fails. tests/test_delay_post.py holds a line that runs 34 ps and then 9 ps fast after the gap, which the old script failed, and one that loses an edge before the first code. On the waveforms of the clean-clone CI run of d2dc0b0 the delay and delay_carry post scripts gave the same figures as before at every corner and clkwire, and at the crossing delay_carry gave no reversal, with carry steps from 1.27 to 1.72 ps.

The recovery itself is a property of the line that the lane never exercises, because the forwarded clock never misses a pulse.
