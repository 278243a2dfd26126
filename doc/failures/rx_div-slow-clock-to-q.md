# Receive divider clock to q over budget

The first rx_div enabled the pull-up stacks of its dual-rail slaves with strobeb, one inverter after strobe, and used three-fin slave stacks with three-fin output inverters. In a transient of rx_div driving both deser4 cells and 1 fF of logic load on ck2 (run t1 in build/deser, typical), the falling edges were late: ck4 fell 24.7 ps and ck2 32.2 ps after the falling edge of ck, against 20 ps at the slow corner. The pull-up of each slave rail waited for strobeb, and ck2 carries the logic load as well. The pull-up stacks are now enabled by ck itself, the slave stacks are five fins (six in the quarter-rate slave) and the ck2 outputs eight and six fins. The deser bench now gives div_cq_ps of 15.3 at typical, 19.8 at slow and 12.4 at fast.
