.subckt delay_line in c6 c5 c4 c3 c2 c1 c0 out vdd vss

* 10 equal stages
* 12 fins keep each node settling within half a period at slow with every unit switched in
Nstage1p n1 in vdd vdd pmos_lvt nfin=12
Nstage1n n1 in vss vss nmos_lvt nfin=12
Nstage2p n2 n1 vdd vdd pmos_lvt nfin=12
Nstage2n n2 n1 vss vss nmos_lvt nfin=12
Nstage3p n3 n2 vdd vdd pmos_lvt nfin=12
Nstage3n n3 n2 vss vss nmos_lvt nfin=12
Nstage4p n4 n3 vdd vdd pmos_lvt nfin=12
Nstage4n n4 n3 vss vss nmos_lvt nfin=12
Nstage5p n5 n4 vdd vdd pmos_lvt nfin=12
Nstage5n n5 n4 vss vss nmos_lvt nfin=12
Nstage6p n6 n5 vdd vdd pmos_lvt nfin=12
Nstage6n n6 n5 vss vss nmos_lvt nfin=12
Nstage7p n7 n6 vdd vdd pmos_lvt nfin=12
Nstage7n n7 n6 vss vss nmos_lvt nfin=12
Nstage8p n8 n7 vdd vdd pmos_lvt nfin=12
Nstage8n n8 n7 vss vss nmos_lvt nfin=12
Nstage9p n9 n8 vdd vdd pmos_lvt nfin=12
Nstage9n n9 n8 vss vss nmos_lvt nfin=12
Nstage10p n10 n9 vdd vdd pmos_lvt nfin=12
Nstage10n n10 n9 vss vss nmos_lvt nfin=12

* output buffer into the slicer clock input
Nbufferp buffer n10 vdd vdd pmos_lvt nfin=12
Nbuffern buffer n10 vss vss nmos_lvt nfin=12
Noutp out buffer vdd vdd pmos_lvt nfin=8
Noutn out buffer vss vss nmos_lvt nfin=8

* switched loads, bit k is 2^k units on every node
* 0.07 fF units, the most that a stage carries at slow before the pulse closes
* the switch sits between plate and vss, so a loaded node sees the same capacitor on both edges
* a 1-fin unit switch is far faster than the edge, and an open one leaves its plate floating

* node n1
Cload0_n1 n1 plate0_n1 {0.07f*cscale}
Nswitch0_n1 plate0_n1 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n1 n1 plate1_n1 {0.14f*cscale}
Nswitch1_n1 plate1_n1 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n1 n1 plate2_n1 {0.28f*cscale}
Nswitch2_n1 plate2_n1 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n1 n1 plate3_n1 {0.56f*cscale}
Nswitch3_n1 plate3_n1 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n1 n1 plate4_n1 {1.12f*cscale}
Nswitch4_n1 plate4_n1 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n1 n1 plate5_n1 {2.24f*cscale}
Nswitch5_n1 plate5_n1 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n1 n1 plate6_n1 {4.48f*cscale}
Nswitch6_n1 plate6_n1 c6 vss vss nmos_lvt nfin=1 m=64

* node n2
Cload0_n2 n2 plate0_n2 {0.07f*cscale}
Nswitch0_n2 plate0_n2 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n2 n2 plate1_n2 {0.14f*cscale}
Nswitch1_n2 plate1_n2 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n2 n2 plate2_n2 {0.28f*cscale}
Nswitch2_n2 plate2_n2 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n2 n2 plate3_n2 {0.56f*cscale}
Nswitch3_n2 plate3_n2 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n2 n2 plate4_n2 {1.12f*cscale}
Nswitch4_n2 plate4_n2 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n2 n2 plate5_n2 {2.24f*cscale}
Nswitch5_n2 plate5_n2 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n2 n2 plate6_n2 {4.48f*cscale}
Nswitch6_n2 plate6_n2 c6 vss vss nmos_lvt nfin=1 m=64

* node n3
Cload0_n3 n3 plate0_n3 {0.07f*cscale}
Nswitch0_n3 plate0_n3 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n3 n3 plate1_n3 {0.14f*cscale}
Nswitch1_n3 plate1_n3 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n3 n3 plate2_n3 {0.28f*cscale}
Nswitch2_n3 plate2_n3 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n3 n3 plate3_n3 {0.56f*cscale}
Nswitch3_n3 plate3_n3 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n3 n3 plate4_n3 {1.12f*cscale}
Nswitch4_n3 plate4_n3 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n3 n3 plate5_n3 {2.24f*cscale}
Nswitch5_n3 plate5_n3 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n3 n3 plate6_n3 {4.48f*cscale}
Nswitch6_n3 plate6_n3 c6 vss vss nmos_lvt nfin=1 m=64

* node n4
Cload0_n4 n4 plate0_n4 {0.07f*cscale}
Nswitch0_n4 plate0_n4 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n4 n4 plate1_n4 {0.14f*cscale}
Nswitch1_n4 plate1_n4 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n4 n4 plate2_n4 {0.28f*cscale}
Nswitch2_n4 plate2_n4 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n4 n4 plate3_n4 {0.56f*cscale}
Nswitch3_n4 plate3_n4 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n4 n4 plate4_n4 {1.12f*cscale}
Nswitch4_n4 plate4_n4 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n4 n4 plate5_n4 {2.24f*cscale}
Nswitch5_n4 plate5_n4 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n4 n4 plate6_n4 {4.48f*cscale}
Nswitch6_n4 plate6_n4 c6 vss vss nmos_lvt nfin=1 m=64

* node n5
Cload0_n5 n5 plate0_n5 {0.07f*cscale}
Nswitch0_n5 plate0_n5 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n5 n5 plate1_n5 {0.14f*cscale}
Nswitch1_n5 plate1_n5 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n5 n5 plate2_n5 {0.28f*cscale}
Nswitch2_n5 plate2_n5 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n5 n5 plate3_n5 {0.56f*cscale}
Nswitch3_n5 plate3_n5 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n5 n5 plate4_n5 {1.12f*cscale}
Nswitch4_n5 plate4_n5 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n5 n5 plate5_n5 {2.24f*cscale}
Nswitch5_n5 plate5_n5 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n5 n5 plate6_n5 {4.48f*cscale}
Nswitch6_n5 plate6_n5 c6 vss vss nmos_lvt nfin=1 m=64

* node n6
Cload0_n6 n6 plate0_n6 {0.07f*cscale}
Nswitch0_n6 plate0_n6 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n6 n6 plate1_n6 {0.14f*cscale}
Nswitch1_n6 plate1_n6 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n6 n6 plate2_n6 {0.28f*cscale}
Nswitch2_n6 plate2_n6 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n6 n6 plate3_n6 {0.56f*cscale}
Nswitch3_n6 plate3_n6 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n6 n6 plate4_n6 {1.12f*cscale}
Nswitch4_n6 plate4_n6 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n6 n6 plate5_n6 {2.24f*cscale}
Nswitch5_n6 plate5_n6 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n6 n6 plate6_n6 {4.48f*cscale}
Nswitch6_n6 plate6_n6 c6 vss vss nmos_lvt nfin=1 m=64

* node n7
Cload0_n7 n7 plate0_n7 {0.07f*cscale}
Nswitch0_n7 plate0_n7 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n7 n7 plate1_n7 {0.14f*cscale}
Nswitch1_n7 plate1_n7 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n7 n7 plate2_n7 {0.28f*cscale}
Nswitch2_n7 plate2_n7 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n7 n7 plate3_n7 {0.56f*cscale}
Nswitch3_n7 plate3_n7 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n7 n7 plate4_n7 {1.12f*cscale}
Nswitch4_n7 plate4_n7 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n7 n7 plate5_n7 {2.24f*cscale}
Nswitch5_n7 plate5_n7 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n7 n7 plate6_n7 {4.48f*cscale}
Nswitch6_n7 plate6_n7 c6 vss vss nmos_lvt nfin=1 m=64

* node n8
Cload0_n8 n8 plate0_n8 {0.07f*cscale}
Nswitch0_n8 plate0_n8 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n8 n8 plate1_n8 {0.14f*cscale}
Nswitch1_n8 plate1_n8 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n8 n8 plate2_n8 {0.28f*cscale}
Nswitch2_n8 plate2_n8 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n8 n8 plate3_n8 {0.56f*cscale}
Nswitch3_n8 plate3_n8 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n8 n8 plate4_n8 {1.12f*cscale}
Nswitch4_n8 plate4_n8 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n8 n8 plate5_n8 {2.24f*cscale}
Nswitch5_n8 plate5_n8 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n8 n8 plate6_n8 {4.48f*cscale}
Nswitch6_n8 plate6_n8 c6 vss vss nmos_lvt nfin=1 m=64

* node n9
Cload0_n9 n9 plate0_n9 {0.07f*cscale}
Nswitch0_n9 plate0_n9 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n9 n9 plate1_n9 {0.14f*cscale}
Nswitch1_n9 plate1_n9 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n9 n9 plate2_n9 {0.28f*cscale}
Nswitch2_n9 plate2_n9 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n9 n9 plate3_n9 {0.56f*cscale}
Nswitch3_n9 plate3_n9 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n9 n9 plate4_n9 {1.12f*cscale}
Nswitch4_n9 plate4_n9 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n9 n9 plate5_n9 {2.24f*cscale}
Nswitch5_n9 plate5_n9 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n9 n9 plate6_n9 {4.48f*cscale}
Nswitch6_n9 plate6_n9 c6 vss vss nmos_lvt nfin=1 m=64

* node n10
Cload0_n10 n10 plate0_n10 {0.07f*cscale}
Nswitch0_n10 plate0_n10 c0 vss vss nmos_lvt nfin=1 m=1
Cload1_n10 n10 plate1_n10 {0.14f*cscale}
Nswitch1_n10 plate1_n10 c1 vss vss nmos_lvt nfin=1 m=2
Cload2_n10 n10 plate2_n10 {0.28f*cscale}
Nswitch2_n10 plate2_n10 c2 vss vss nmos_lvt nfin=1 m=4
Cload3_n10 n10 plate3_n10 {0.56f*cscale}
Nswitch3_n10 plate3_n10 c3 vss vss nmos_lvt nfin=1 m=8
Cload4_n10 n10 plate4_n10 {1.12f*cscale}
Nswitch4_n10 plate4_n10 c4 vss vss nmos_lvt nfin=1 m=16
Cload5_n10 n10 plate5_n10 {2.24f*cscale}
Nswitch5_n10 plate5_n10 c5 vss vss nmos_lvt nfin=1 m=32
Cload6_n10 n10 plate6_n10 {4.48f*cscale}
Nswitch6_n10 plate6_n10 c6 vss vss nmos_lvt nfin=1 m=64

* wire loads
Cw_n1 n1 vss {0.15f*cscale*clkwire}
Cw_n2 n2 vss {0.15f*cscale*clkwire}
Cw_n3 n3 vss {0.15f*cscale*clkwire}
Cw_n4 n4 vss {0.15f*cscale*clkwire}
Cw_n5 n5 vss {0.15f*cscale*clkwire}
Cw_n6 n6 vss {0.15f*cscale*clkwire}
Cw_n7 n7 vss {0.15f*cscale*clkwire}
Cw_n8 n8 vss {0.15f*cscale*clkwire}
Cw_n9 n9 vss {0.15f*cscale*clkwire}
Cw_n10 n10 vss {0.15f*cscale*clkwire}
Cw_plate0_n1 plate0_n1 vss {0.15f*cscale*clkwire}
Cw_plate1_n1 plate1_n1 vss {0.15f*cscale*clkwire}
Cw_plate2_n1 plate2_n1 vss {0.15f*cscale*clkwire}
Cw_plate3_n1 plate3_n1 vss {0.15f*cscale*clkwire}
Cw_plate4_n1 plate4_n1 vss {0.15f*cscale*clkwire}
Cw_plate5_n1 plate5_n1 vss {0.15f*cscale*clkwire}
Cw_plate6_n1 plate6_n1 vss {0.15f*cscale*clkwire}
Cw_plate0_n2 plate0_n2 vss {0.15f*cscale*clkwire}
Cw_plate1_n2 plate1_n2 vss {0.15f*cscale*clkwire}
Cw_plate2_n2 plate2_n2 vss {0.15f*cscale*clkwire}
Cw_plate3_n2 plate3_n2 vss {0.15f*cscale*clkwire}
Cw_plate4_n2 plate4_n2 vss {0.15f*cscale*clkwire}
Cw_plate5_n2 plate5_n2 vss {0.15f*cscale*clkwire}
Cw_plate6_n2 plate6_n2 vss {0.15f*cscale*clkwire}
Cw_plate0_n3 plate0_n3 vss {0.15f*cscale*clkwire}
Cw_plate1_n3 plate1_n3 vss {0.15f*cscale*clkwire}
Cw_plate2_n3 plate2_n3 vss {0.15f*cscale*clkwire}
Cw_plate3_n3 plate3_n3 vss {0.15f*cscale*clkwire}
Cw_plate4_n3 plate4_n3 vss {0.15f*cscale*clkwire}
Cw_plate5_n3 plate5_n3 vss {0.15f*cscale*clkwire}
Cw_plate6_n3 plate6_n3 vss {0.15f*cscale*clkwire}
Cw_plate0_n4 plate0_n4 vss {0.15f*cscale*clkwire}
Cw_plate1_n4 plate1_n4 vss {0.15f*cscale*clkwire}
Cw_plate2_n4 plate2_n4 vss {0.15f*cscale*clkwire}
Cw_plate3_n4 plate3_n4 vss {0.15f*cscale*clkwire}
Cw_plate4_n4 plate4_n4 vss {0.15f*cscale*clkwire}
Cw_plate5_n4 plate5_n4 vss {0.15f*cscale*clkwire}
Cw_plate6_n4 plate6_n4 vss {0.15f*cscale*clkwire}
Cw_plate0_n5 plate0_n5 vss {0.15f*cscale*clkwire}
Cw_plate1_n5 plate1_n5 vss {0.15f*cscale*clkwire}
Cw_plate2_n5 plate2_n5 vss {0.15f*cscale*clkwire}
Cw_plate3_n5 plate3_n5 vss {0.15f*cscale*clkwire}
Cw_plate4_n5 plate4_n5 vss {0.15f*cscale*clkwire}
Cw_plate5_n5 plate5_n5 vss {0.15f*cscale*clkwire}
Cw_plate6_n5 plate6_n5 vss {0.15f*cscale*clkwire}
Cw_plate0_n6 plate0_n6 vss {0.15f*cscale*clkwire}
Cw_plate1_n6 plate1_n6 vss {0.15f*cscale*clkwire}
Cw_plate2_n6 plate2_n6 vss {0.15f*cscale*clkwire}
Cw_plate3_n6 plate3_n6 vss {0.15f*cscale*clkwire}
Cw_plate4_n6 plate4_n6 vss {0.15f*cscale*clkwire}
Cw_plate5_n6 plate5_n6 vss {0.15f*cscale*clkwire}
Cw_plate6_n6 plate6_n6 vss {0.15f*cscale*clkwire}
Cw_plate0_n7 plate0_n7 vss {0.15f*cscale*clkwire}
Cw_plate1_n7 plate1_n7 vss {0.15f*cscale*clkwire}
Cw_plate2_n7 plate2_n7 vss {0.15f*cscale*clkwire}
Cw_plate3_n7 plate3_n7 vss {0.15f*cscale*clkwire}
Cw_plate4_n7 plate4_n7 vss {0.15f*cscale*clkwire}
Cw_plate5_n7 plate5_n7 vss {0.15f*cscale*clkwire}
Cw_plate6_n7 plate6_n7 vss {0.15f*cscale*clkwire}
Cw_plate0_n8 plate0_n8 vss {0.15f*cscale*clkwire}
Cw_plate1_n8 plate1_n8 vss {0.15f*cscale*clkwire}
Cw_plate2_n8 plate2_n8 vss {0.15f*cscale*clkwire}
Cw_plate3_n8 plate3_n8 vss {0.15f*cscale*clkwire}
Cw_plate4_n8 plate4_n8 vss {0.15f*cscale*clkwire}
Cw_plate5_n8 plate5_n8 vss {0.15f*cscale*clkwire}
Cw_plate6_n8 plate6_n8 vss {0.15f*cscale*clkwire}
Cw_plate0_n9 plate0_n9 vss {0.15f*cscale*clkwire}
Cw_plate1_n9 plate1_n9 vss {0.15f*cscale*clkwire}
Cw_plate2_n9 plate2_n9 vss {0.15f*cscale*clkwire}
Cw_plate3_n9 plate3_n9 vss {0.15f*cscale*clkwire}
Cw_plate4_n9 plate4_n9 vss {0.15f*cscale*clkwire}
Cw_plate5_n9 plate5_n9 vss {0.15f*cscale*clkwire}
Cw_plate6_n9 plate6_n9 vss {0.15f*cscale*clkwire}
Cw_plate0_n10 plate0_n10 vss {0.15f*cscale*clkwire}
Cw_plate1_n10 plate1_n10 vss {0.15f*cscale*clkwire}
Cw_plate2_n10 plate2_n10 vss {0.15f*cscale*clkwire}
Cw_plate3_n10 plate3_n10 vss {0.15f*cscale*clkwire}
Cw_plate4_n10 plate4_n10 vss {0.15f*cscale*clkwire}
Cw_plate5_n10 plate5_n10 vss {0.15f*cscale*clkwire}
Cw_plate6_n10 plate6_n10 vss {0.15f*cscale*clkwire}
Cw_buffer buffer vss {0.15f*cscale*clkwire}
Cw_out out vss {0.15f*cscale*clkwire}
.ends delay_line
