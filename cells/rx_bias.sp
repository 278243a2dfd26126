.subckt rx_bias vb vdd vss
* divider, 2 x 15 k keeps the current under 30 uA at the fast corner
Rtop vdd vb {15k*rscale}
Rbottom vb vss {15k*rscale}

* decoupling, holds vb against slicer kickback through the reference inputs
Cdecouple vb vss {5p*cscale}

Cw_vb vb vss {0.15f*cscale}
.ends
