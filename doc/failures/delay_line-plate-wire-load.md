# delay_line: plate wire loads unbalanced the binary weights

The second design had ten equal stages, each node carrying 2^k x 0.07 fF on its own plate for bit k, with an nMOS switch from the plate to vss. Every plate is a local net with its own 0.15 fF wire load, twice the unit capacitor, so an open bit still loaded its node through the series pair. That residual is a fixed amount for each plate rather than a fixed fraction of the bit, so the low bits lost most of their weight and the carries gave large steps and reversals: 8.8 ps at code 63 to 64 at typical, 10.6 ps and 3 reversals at slow, 14.3 ps with doubled wires, and 51.6 ps of range at fast (`signoff run signoff/gait.toml`, bench delay). In the lane the even slicer sampled 15 ps from its eye centre because its code sat just past such a carry.

The third design puts MOS capacitors straight on the stage nodes, 2^k one-fin nmos_slvt units for bit k on every node, with source and drain on the bit's complement. No net is added for each bit and node, so the weights stay binary at every corner and wire load. The complements are made inside the cell, one inverter a bit with fins in proportion to its weight, because the first try with the units on the code ports themselves drew every unit's channel charge through the 1 kohm code source and left code 64 about 16 ps short 172 ps after a code change.

Each node also carries the off capacitance of 127 fins, so the insertion is above 100 ps at typical against the 60 ps of the budget, and the bench now holds each code for three clock periods, since with two the measured edge could still be inside the line when the code changed.
