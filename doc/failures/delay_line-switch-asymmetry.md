# delay_line: nMOS-only load switches skewed the duty cycle

The first cut switched each unit capacitor onto its stage node through a single nMOS. An nMOS passes a low level fully but charges the plate only to about vdd minus its threshold, so the unit loaded the rising edge of a node far more than the falling edge. At the slow corner every node lost about 15 % of its high time, and at code 127 the pulse vanished after the eleventh loaded node, so the line stopped toggling.

The switch is now a 1-fin transmission gate, with the code complements made by one small inverter per bit. The plate follows the node rail to rail in both directions, so the unit loads both edges alike.

Seen in a standalone transient of the 16-stage line driven at 8 GHz, slow corner, code 127, clkwire 1 (build/clock, quick3.py).
