.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst pad ck2 ck2b vdd vss

* clock dividers
Xdivide4 ck8 ck8b rst ck4 ck4b vdd vss tx_div2
Xdivide2 ck4 ck4b rst ck2 ck2b vdd vss tx_div2

* 8:4 on the 2 GHz clock, inputs paired for the d0 to d7 slot order
Xmux2a d0 d4 ck2 ck2b pair04 vdd vss tx_mux2
Xmux2b d2 d6 ck2 ck2b pair26 vdd vss tx_mux2
Xmux2c d1 d5 ck2 ck2b pair15 vdd vss tx_mux2
Xmux2d d3 d7 ck2 ck2b pair37 vdd vss tx_mux2

* 4:2 on 4 GHz
Xmux4a pair04 pair26 ck4 ck4b even vdd vss tx_mux2
Xmux4b pair15 pair37 ck4 ck4b odd vdd vss tx_mux2

* 2:1 on 8 GHz
Xmux8 even odd ck8 ck8b serial vdd vss tx_mux2

Xdriver serial pad vdd vss tx_driver
.ends tx_lane
