# clk_dist: duty error grew along pairs of inverters

The first segment passed each phase through two inverters to its own wire, a 4-fin input inverter driving a 12-fin wire driver and a 4-fin tap inverter. The transmit side's high time shrank by 0.47 ps a segment at typical, so the last tap read 4.3 ps of duty error, and by 4.3 ps a segment at slow, 28 ps at the last tap. With doubled wires at slow a 16-fin driver lost the pulse after the third segment. The two inverters of a pair have very different loads (a driver gate against 10 fF of wire), so their rise-fall mismatches do not cancel, and the pmos-to-nmos strength ratio moves with the corner. Moving fins between the driver's pmos and nmos only traded one corner for another (14 and 10 fins gave +4.6 ps a segment at typical).

Each phase now passes three inverters and drives the other phase's wire, so an edge is pulled up in one segment and down in the next and the mismatch cannot build up.

Seen in standalone transients of the bench's transmit side at typical and slow, clkwire 1 and 2, and in `signoff sim signoff/gait.toml clk_dist --corner typical` with the first cut.
