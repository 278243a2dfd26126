# Lane: bring-up through the trunks with the seed

Five faults stopped the lane bench, or distorted a figure, once the lane deck and the fit took their clocks from the far taps of both trunks and carried the seed lane1 on every device. Each was found by `signoff sim signoff/gait.toml lane --corner C` on the working tree before commit 552644a.

| Fault | Seen | Cause | Fix |
|---|---|---|---|
| the fit's clock path stopped with "odd line not settled at code 112" | slow | codes 63, 95, 112 and 127 still moved by 0.3 to 0.5 ps a period at the end of their seven-period hold; at typical the same codes moved by at most 0.12 ps | those four codes are held for two windows and read in the second, as code 127 already was |
| the fit stopped with "bit weights miss a measured code by 1.16 ps" | slow | the seeded odd line's code 15 lay 1.17 ps above the sum of bits 0 to 3, and the table added bits 0 to 3 without interaction | bit 3 takes an interaction read at code 15, and the new measured code 11 checks it |
| the fit stopped on a singular matrix in its vb run | fast | with the seed, the operating point of the odd slicer's latch started singular; gmin stepping resolved it | the vb run alone accepts a singular matrix that stepping resolves, as the slicer_trim bench does |
| the fit's trunk run stopped with "a segment does not follow the centre" | slow | the hops were read from the second-last centre edge, and at slow the edge reached the far tap after the run's end | the hops are read from a centre edge four periods before the end |
| wander at fast read 11.5 mV against the 10 mV row | fast | the deck started vb at vdd/2, but the trained trims (36 and 35 on that run, 21.9 mV of trip shift together) move vb by 7.7 mV with a 37 ns time constant at fast, so the slicer input and with it the coupling capacitor's charge drifted through the whole run | the deck starts vb and the slicer input where the trims' currents settle them, from the fit's vb_per_trip and trip tables |

The trim run's table is the static shift of the reference gate and holds none of the input pair's and the latch's mismatch, so the first runs with the seed left each transistor slicer's offset out of the model. The fit now measures each slicer's input-referred offset with the slicer_trim bench's trials (the offset run), and the model adds it to the slicer's trip point.
