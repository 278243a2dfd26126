# delay_line: the longer line outran the bench

With 24 stages the line's delay at the longest codes is near 500 ps at slow with doubled wires, four clock periods. The bench held each code for three periods and read its last rising edge, which had entered the line before the code changed, so it mixed two codes (at typical a 35 ps jump from code 126 to 127). The bench's operating point also failed once both lines were in it: ngspice gave up after source stepping, where one line alone had converged.

The bench now holds each code for 687.5 ps and delay_post.py fails any code whose measured edge entered the line before the code changed. The run starts from set levels (uic), with ck and ckb at the rails and the coupling capacitor at its mean charge, as the lane deck does. The code 0 delay is more than one period, so one missing pulse of the pad clock during settling marks the edge that the insertion is read on. The lane bench's clock-path sweep holds each code for six periods for the same reason.

Seen in standalone transients of the line behind the coupling network and clk_amp at typical and slow with clkwire 2, holding ten codes for 375 and then 750 ps each.
