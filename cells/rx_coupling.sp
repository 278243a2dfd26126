.subckt rx_coupling pad out vb vss
* termination at the pad
Rterm pad vss {50*rscale}

* on-die series capacitor, 200 fF so that 40 k gives an 8 ns time constant
Cseries pad out {200f*cscale}

* bias feed, high enough that the coupling corner sits near 20 MHz
Rbias out vb {40k*rscale}

* wire loads
Cw_pad pad vss {0.15f*cscale}
Cw_out out vss {0.15f*cscale}
.ends
