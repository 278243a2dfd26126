# clk_dist: one-inverter segment overloaded clk_amp

A segment of one inverter a phase (34 fins of pmos and 26 of nmos) driving the other phase's wire held the transmit side's last tap within 1.5 ps at slow with doubled wires. Each segment input is then a 60-fin gate, though, and at the receive die clk_amp's output stage, sized for one delay line's input, drives two of them, one for each side. At slow with doubled wires the receive side's first tap read -3.5 ps of duty error and the last tap 15 ps. A 22 and 18 fin driver, light enough for clk_amp, did not swing the doubled wire at slow, and the duty error about doubled from segment to segment, with alternating sign, until the pulse closed after the fifth.

Two tapered stages (7 and 18 fins) now sit in front of the 58-fin driver, so the segment input is a 7-fin gate and the three inversions keep the crossing.

Seen in standalone transients of the bench at slow with clkwire 2 and at typical, both sides.
