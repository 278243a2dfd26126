# Deserialiser sampled too early in the bit

The first deser4 delayed its sampling clock by five inverters. In the deser bench at typical, the margin run (d moved later by 1 ps a bit from the 70 ps case) captured wrongly once d changed 85 ps after the ckr rising edge, so the setup slack was 14 ps against 15 ps, while the hold slack was 45 ps. The sampling edges sat about 15 ps ahead of the middle of the window in which d is stable. A nine-inverter chain balanced typical (32 ps setup, 25 ps hold) but left 5 ps of hold at slow, because the chain is about 45 % slower there while the edges of d do not move. The chain now has seven stages, which places the window between the fast corner, where setup is tightest, and the slow corner, where hold is tightest. The deser bench now gives setup and hold slack of 24 and 35 ps at typical, 36 and 21 ps at slow, and 16 and 45 ps at fast.
