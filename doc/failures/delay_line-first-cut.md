# delay_line: first cut lagged code changes and lost its pulse

The first cut had sixteen stages with 0.5 fF units switched onto the stage nodes on the signal side, AC-coupled restore nodes on every fourth stage input and 1 Gohm plate bleeds. The restore nodes settled with a time constant of about 0.5 ns, longer than the 375 ps for which the bench held each code, so after a code step each restore bias was still moving and the delay lagged the code, which gave reversals at typical. The signal-side switches loaded the two edges of a node differently, first as single nMOS devices and then through the transmission gates and their complement inverters, and the duty error that this started grew along the loaded nodes until the pulse closed at slow near code 127. The line also had 304 transistors, too many for the lane deck, which simulates two lines at every step.

The line is now a chain of equal inverter stages whose nodes carry binary-weighted capacitors with their switches on the ground side, and it has no restore nodes, no resistors and no decoding. A code change then settles within the code nets' own time, and the switched load is the same on both edges of a node.

Seen in `signoff sim signoff/gait.toml delay --corner typical`, where the post script stopped at code 127 because an edge was lost (the delay jumped from 191.6 to 67.7 ps with clkwire 1 and from 221.2 to -27.5 ps with clkwire 2).
