.subckt tx_clock ck8 ck8b pad vdd vss

* the data's last mux with its inputs tied high and low, so the clock edges land with the data edges
Xmux8 vdd vss ck8 ck8b serial vdd vss tx_mux2
Xdriver serial pad vdd vss tx_driver
.ends tx_clock
