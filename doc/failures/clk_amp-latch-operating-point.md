# clk_amp: cross-coupled aligner stopped the operating point

The first cut tied the true and complement paths together with a weak cross-coupled inverter pair to align ck and ckb. Behind a self-biased input stage both paths sit at mid-rail at dc, where the pair is a latch at its balance point, and the operating point did not converge.

The pair was removed. A pass gate in the true path matches the extra inverter of the complement path, and the skew stayed under 1.5 ps at every corner without the pair.

Seen in the standalone amplifier bench at typical, clkwire 1 (build/clock, amp_q.py).
