.subckt clock_rx pad vb ck ckb vdd vss
Xcouple pad in vb vss rx_coupling
Xamp in ck ckb vdd vss clk_amp
.ends clock_rx
