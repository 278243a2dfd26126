# Lane: duty error at the receive trunk's far tap above the trunk row

Read on the transistor lane, the receive trunk's far tap (rx_tap, rx_tapb) has a duty error of 4.0 ps at typical, 6.3 ps at slow and 2.4 ps at fast, taken from the mean high times over the eye window with the clk_dist bench's definition. With doubled clock wires it has 5.0, 9.3 and 3.1 ps, and the worst single cycle at slow with doubled wires reaches 12.4 ps. The clk_dist bench gives 1.11 to 1.69 ps on the same side against its 2 ps row. The transmit trunk's far tap reads 0.7 to 3.7 ps in the lane against 0.51 to 0.94 ps in that bench.

The forwarded clock at clk_amp's input is high for 62.2 ps (typical) and 62.8 ps (slow) at its own mean level, so the error arises in clk_amp and the trunk. The lane deck draws the mismatch of seed lane1 on every device of both trunks and of clk_amp, and the clk_dist bench runs them without mismatch. This is the likely cause, but no run has separated it: v(ck) and v(ckb) are not saved in the lane deck, and no lane run without mismatch has been made. At slow with doubled wires the receive tap's high time also varies by 1.7 ps rms from cycle to cycle, twice the input's 0.8 ps, and follows the input's high time three cycles earlier (correlation 0.94). The neighbours' crosstalk on the clock line is thus amplified by clk_amp and the trunk there, which the clk_dist bench, with a clean pulse and one measured cycle, cannot show.

Nothing is mended. The trained delay-line codes place each slicer clock on its own eye, so the tap's duty reaches the capture stages only through the spacing of cke and cko and the duty of ckr, and the receive side keeps at least 27.8 ps of retime slack and 37.6 ps of deserialiser hold slack at every corner and wire load.

Seen with benches/lanetiming.py on the lane runs of commit c1942e5 at typical, slow and fast, each with clkwire 1 and 2 (Receiver data path, section Timing in the lane).
