# Lane: serialiser inputs changed after their window

With the transmitter on transistors and every other block a stand-in, the typical lane run gave 105 errors in 448 bits and an eye that closed against the sent bits (bring-up run `tx`, `make bringup TAG=tx CELLS="tx_mux2 tx_div2 tx_driver"`).

The deck had placed the first rising edge of the transmit ck2 at 362 ps from the stand-in dividers. The transistor dividers return ck2 48 ps earlier, so the inputs changed 488 ps after ck2, past the window's close at 483 ps, and some words were taken one cycle late.

The first frame edge is now taken from the transistor dividers (314 ps), the inputs change 440 ps after ck2, inside the window at every corner, and the lane bench fails when the measured change lands more than 20 ps from that point.
