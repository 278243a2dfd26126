# clk_dist: keeper between the phases turned skew into duty error

A cross-coupled pair of 2 to 6 fins between the two phases' first-stage outputs was added to the segment of inverter pairs to hold ck and ckb complementary. On the transmit side it cut the growth at slow to 0.15 to 0.35 ps a segment, but at slow with doubled wires the receive side's last tap read -1.4 ps on tk and +5.0 ps on tkb, and delaying the transmit source's ckb by 1.5 ps gave +5.9 and -3.5 ps. A stronger pair made it worse (6 fins: -6.2 and +8.8 ps). The pair resolves each two edges at the later one, so both edges of its outputs follow the inputs' falling edges, and any spacing between those edges, which nothing restores, grows into duty error from segment to segment. The pair also added contention current to the supply.

The keeper was removed. The crossing of the phases between segments cancels rise-fall mismatch without it.

Seen in standalone transients of the bench at slow with clkwire 2, receive side and transmit side, the latter with and without the 1.5 ps source skew.
