# delay_line: operating point failed with units switched off

With a code of 0 every unit plate was joined to the circuit only through an off switch, and the operating point did not converge at any corner. The models give an off fin no path that the solver can use at dc.

Each plate now has a 1 Gohm bleed resistor to vss. Its time constant with the 0.5 fF plate is 0.5 ms, far from the clock.

Seen in the first standalone transient of the line at typical, code 0 (build/clock, quick.py).
