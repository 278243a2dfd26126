* receive tap: the first stage of the even line on tk and of the odd line on tkb
* the stage outputs carry the line's first node at a middle code
.subckt rx_tap_load tk tkb vdd
Nevenp even tk vdd vdd pmos_lvt nfin=5
Nevenn even tk 0 0 nmos_lvt nfin=5
Noddp odd tkb vdd vdd pmos_lvt nfin=5
Noddn odd tkb 0 0 nmos_lvt nfin=5
Cw_tk tk 0 {0.15f*cscale*clkwire}
Cw_tkb tkb 0 {0.15f*cscale*clkwire}
Ceven even 0 {3f*cscale}
Codd odd 0 {3f*cscale}
.ends rx_tap_load

* transmit tap: the clock gates of the lane's first tx_div2 and last tx_mux2
* they are lumped by polarity with source and drain on their rail, which draws a little more
* charge than the cells themselves and simulates about eight times faster
* tk: 4 p and 19 n fins in tx_div2, 9 p and 8 n in tx_mux2
* tkb: 25 p and 4 n fins in tx_div2, 8 p and 9 n in tx_mux2
.subckt tx_tap_load tk tkb vdd
Ntkp vdd tk vdd vdd pmos_lvt nfin=13
Ntkn 0 tk 0 0 nmos_lvt nfin=27
Ntkbp vdd tkb vdd vdd pmos_lvt nfin=33
Ntkbn 0 tkb 0 0 nmos_lvt nfin=13
Cw_tk tk 0 {0.15f*cscale*clkwire}
Cw_tkb tkb 0 {0.15f*cscale*clkwire}
.ends tx_tap_load
