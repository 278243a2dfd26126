.subckt tx_driver in pad vdd vss

* predriver, fanout about 5 a stage
Nfirstp first in vdd vdd pmos_lvt nfin=4 m=1
Nfirstn first in vss vss nmos_lvt nfin=3 m=1
Nsecondp second first vdd vdd pmos_lvt nfin=4 m=5
Nsecondn second first vss vss nmos_lvt nfin=4 m=4
* third stage skewed toward a fast fall, which starts the pull-up early
* and cancels the slower rising edge at the pad (clock duty within 1 ps)
Nthirdp third second vdd vdd pmos_lvt nfin=4 m=22
Nthirdn third second vss vss nmos_lvt nfin=4 m=20

* output stage
* pull-up and pull-down near 10 ohm, so the resistor sets most of the 50 ohm
* and the FET spread over corners stays small; pmos wider for its weaker drive
Noutp drain third vdd vdd pmos_lvt nfin=4 m=200
Noutn drain third vss vss nmos_lvt nfin=4 m=140

* series termination
Rseries drain pad {40*rscale}

Cw_first first vss {0.15f*cscale}
Cw_second second vss {0.15f*cscale}
Cw_third third vss {0.15f*cscale}
Cw_drain drain vss {0.15f*cscale}
Cw_pad pad vss {0.15f*cscale}
.ends tx_driver
