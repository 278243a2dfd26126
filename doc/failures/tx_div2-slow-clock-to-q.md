# Divider clock to q over budget at the slow corner

The first tx_div2 had two-fin slave latches feeding eight-fin output inverters. In the transmitter timing bench (benches/tx.sp) at the slow corner its worst clock to q was 22.2 ps against the 20 ps budget. The worst edge was the fall of ck2, which drives the clock pins of four tx_mux2 cells and the logic load, and it comes through the stacked pmos of the slave. The slave pair is now 12 fins pmos and 9 fins nmos a device, the output inverters 20 and 15 fins, and the master forward inverter was widened to drive the larger slave. The same bench at slow now gives 18.3 ps.
