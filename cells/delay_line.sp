.subckt delay_line in c6 c5 c4 c3 c2 c1 c0 out vdd vss

* 12 equal stages
* 8 fins keep every node settling within half a period at slow with all units on
Nstage1p n1 in vdd vdd pmos_lvt nfin=8
Nstage1n n1 in vss vss nmos_lvt nfin=8
Nstage2p n2 n1 vdd vdd pmos_lvt nfin=8
Nstage2n n2 n1 vss vss nmos_lvt nfin=8
Nstage3p n3 n2 vdd vdd pmos_lvt nfin=8
Nstage3n n3 n2 vss vss nmos_lvt nfin=8
Nstage4p n4 n3 vdd vdd pmos_lvt nfin=8
Nstage4n n4 n3 vss vss nmos_lvt nfin=8
Nstage5p n5 n4 vdd vdd pmos_lvt nfin=8
Nstage5n n5 n4 vss vss nmos_lvt nfin=8
Nstage6p n6 n5 vdd vdd pmos_lvt nfin=8
Nstage6n n6 n5 vss vss nmos_lvt nfin=8
Nstage7p n7 n6 vdd vdd pmos_lvt nfin=8
Nstage7n n7 n6 vss vss nmos_lvt nfin=8
Nstage8p n8 n7 vdd vdd pmos_lvt nfin=8
Nstage8n n8 n7 vss vss nmos_lvt nfin=8
Nstage9p n9 n8 vdd vdd pmos_lvt nfin=8
Nstage9n n9 n8 vss vss nmos_lvt nfin=8
Nstage10p n10 n9 vdd vdd pmos_lvt nfin=8
Nstage10n n10 n9 vss vss nmos_lvt nfin=8
Nstage11p n11 n10 vdd vdd pmos_lvt nfin=8
Nstage11n n11 n10 vss vss nmos_lvt nfin=8
Nstage12p n12 n11 vdd vdd pmos_lvt nfin=8
Nstage12n n12 n11 vss vss nmos_lvt nfin=8

* output buffer into the slicer clock input
Nbufferp buffer n12 vdd vdd pmos_lvt nfin=8
Nbuffern buffer n12 vss vss nmos_lvt nfin=8
Noutp out buffer vdd vdd pmos_lvt nfin=8
Noutn out buffer vss vss nmos_lvt nfin=8

* code complements
* every unit draws its channel charge from these nets, so they are driven inside the cell
* fins follow the bit weight to give every bit about the same settling time
Ncomplement0p code0 c0 vdd vdd pmos_lvt nfin=1
Ncomplement0n code0 c0 vss vss nmos_lvt nfin=1
Ncomplement1p code1 c1 vdd vdd pmos_lvt nfin=1
Ncomplement1n code1 c1 vss vss nmos_lvt nfin=1
Ncomplement2p code2 c2 vdd vdd pmos_lvt nfin=2
Ncomplement2n code2 c2 vss vss nmos_lvt nfin=2
Ncomplement3p code3 c3 vdd vdd pmos_lvt nfin=4
Ncomplement3n code3 c3 vss vss nmos_lvt nfin=4
Ncomplement4p code4 c4 vdd vdd pmos_lvt nfin=8
Ncomplement4n code4 c4 vss vss nmos_lvt nfin=8
Ncomplement5p code5 c5 vdd vdd pmos_lvt nfin=16
Ncomplement5n code5 c5 vss vss nmos_lvt nfin=16
Ncomplement6p code6 c6 vdd vdd pmos_lvt nfin=32
Ncomplement6n code6 c6 vss vss nmos_lvt nfin=32

* mos capacitor loads, bit k is 2^k one-fin units on every node
* source and drain sit on code k, so the weights are binary with no net of their own
* with c_k high the channel forms while the node is above the threshold
* slvt widens that window and keeps the fast corner's range near the slow corner's

* node n1
Nload0_n1 code0 n1 code0 vss nmos_slvt nfin=1 m=1
Nload1_n1 code1 n1 code1 vss nmos_slvt nfin=1 m=2
Nload2_n1 code2 n1 code2 vss nmos_slvt nfin=1 m=4
Nload3_n1 code3 n1 code3 vss nmos_slvt nfin=1 m=8
Nload4_n1 code4 n1 code4 vss nmos_slvt nfin=1 m=16
Nload5_n1 code5 n1 code5 vss nmos_slvt nfin=1 m=32
Nload6_n1 code6 n1 code6 vss nmos_slvt nfin=1 m=64

* node n2
Nload0_n2 code0 n2 code0 vss nmos_slvt nfin=1 m=1
Nload1_n2 code1 n2 code1 vss nmos_slvt nfin=1 m=2
Nload2_n2 code2 n2 code2 vss nmos_slvt nfin=1 m=4
Nload3_n2 code3 n2 code3 vss nmos_slvt nfin=1 m=8
Nload4_n2 code4 n2 code4 vss nmos_slvt nfin=1 m=16
Nload5_n2 code5 n2 code5 vss nmos_slvt nfin=1 m=32
Nload6_n2 code6 n2 code6 vss nmos_slvt nfin=1 m=64

* node n3
Nload0_n3 code0 n3 code0 vss nmos_slvt nfin=1 m=1
Nload1_n3 code1 n3 code1 vss nmos_slvt nfin=1 m=2
Nload2_n3 code2 n3 code2 vss nmos_slvt nfin=1 m=4
Nload3_n3 code3 n3 code3 vss nmos_slvt nfin=1 m=8
Nload4_n3 code4 n3 code4 vss nmos_slvt nfin=1 m=16
Nload5_n3 code5 n3 code5 vss nmos_slvt nfin=1 m=32
Nload6_n3 code6 n3 code6 vss nmos_slvt nfin=1 m=64

* node n4
Nload0_n4 code0 n4 code0 vss nmos_slvt nfin=1 m=1
Nload1_n4 code1 n4 code1 vss nmos_slvt nfin=1 m=2
Nload2_n4 code2 n4 code2 vss nmos_slvt nfin=1 m=4
Nload3_n4 code3 n4 code3 vss nmos_slvt nfin=1 m=8
Nload4_n4 code4 n4 code4 vss nmos_slvt nfin=1 m=16
Nload5_n4 code5 n4 code5 vss nmos_slvt nfin=1 m=32
Nload6_n4 code6 n4 code6 vss nmos_slvt nfin=1 m=64

* node n5
Nload0_n5 code0 n5 code0 vss nmos_slvt nfin=1 m=1
Nload1_n5 code1 n5 code1 vss nmos_slvt nfin=1 m=2
Nload2_n5 code2 n5 code2 vss nmos_slvt nfin=1 m=4
Nload3_n5 code3 n5 code3 vss nmos_slvt nfin=1 m=8
Nload4_n5 code4 n5 code4 vss nmos_slvt nfin=1 m=16
Nload5_n5 code5 n5 code5 vss nmos_slvt nfin=1 m=32
Nload6_n5 code6 n5 code6 vss nmos_slvt nfin=1 m=64

* node n6
Nload0_n6 code0 n6 code0 vss nmos_slvt nfin=1 m=1
Nload1_n6 code1 n6 code1 vss nmos_slvt nfin=1 m=2
Nload2_n6 code2 n6 code2 vss nmos_slvt nfin=1 m=4
Nload3_n6 code3 n6 code3 vss nmos_slvt nfin=1 m=8
Nload4_n6 code4 n6 code4 vss nmos_slvt nfin=1 m=16
Nload5_n6 code5 n6 code5 vss nmos_slvt nfin=1 m=32
Nload6_n6 code6 n6 code6 vss nmos_slvt nfin=1 m=64

* node n7
Nload0_n7 code0 n7 code0 vss nmos_slvt nfin=1 m=1
Nload1_n7 code1 n7 code1 vss nmos_slvt nfin=1 m=2
Nload2_n7 code2 n7 code2 vss nmos_slvt nfin=1 m=4
Nload3_n7 code3 n7 code3 vss nmos_slvt nfin=1 m=8
Nload4_n7 code4 n7 code4 vss nmos_slvt nfin=1 m=16
Nload5_n7 code5 n7 code5 vss nmos_slvt nfin=1 m=32
Nload6_n7 code6 n7 code6 vss nmos_slvt nfin=1 m=64

* node n8
Nload0_n8 code0 n8 code0 vss nmos_slvt nfin=1 m=1
Nload1_n8 code1 n8 code1 vss nmos_slvt nfin=1 m=2
Nload2_n8 code2 n8 code2 vss nmos_slvt nfin=1 m=4
Nload3_n8 code3 n8 code3 vss nmos_slvt nfin=1 m=8
Nload4_n8 code4 n8 code4 vss nmos_slvt nfin=1 m=16
Nload5_n8 code5 n8 code5 vss nmos_slvt nfin=1 m=32
Nload6_n8 code6 n8 code6 vss nmos_slvt nfin=1 m=64

* node n9
Nload0_n9 code0 n9 code0 vss nmos_slvt nfin=1 m=1
Nload1_n9 code1 n9 code1 vss nmos_slvt nfin=1 m=2
Nload2_n9 code2 n9 code2 vss nmos_slvt nfin=1 m=4
Nload3_n9 code3 n9 code3 vss nmos_slvt nfin=1 m=8
Nload4_n9 code4 n9 code4 vss nmos_slvt nfin=1 m=16
Nload5_n9 code5 n9 code5 vss nmos_slvt nfin=1 m=32
Nload6_n9 code6 n9 code6 vss nmos_slvt nfin=1 m=64

* node n10
Nload0_n10 code0 n10 code0 vss nmos_slvt nfin=1 m=1
Nload1_n10 code1 n10 code1 vss nmos_slvt nfin=1 m=2
Nload2_n10 code2 n10 code2 vss nmos_slvt nfin=1 m=4
Nload3_n10 code3 n10 code3 vss nmos_slvt nfin=1 m=8
Nload4_n10 code4 n10 code4 vss nmos_slvt nfin=1 m=16
Nload5_n10 code5 n10 code5 vss nmos_slvt nfin=1 m=32
Nload6_n10 code6 n10 code6 vss nmos_slvt nfin=1 m=64

* node n11
Nload0_n11 code0 n11 code0 vss nmos_slvt nfin=1 m=1
Nload1_n11 code1 n11 code1 vss nmos_slvt nfin=1 m=2
Nload2_n11 code2 n11 code2 vss nmos_slvt nfin=1 m=4
Nload3_n11 code3 n11 code3 vss nmos_slvt nfin=1 m=8
Nload4_n11 code4 n11 code4 vss nmos_slvt nfin=1 m=16
Nload5_n11 code5 n11 code5 vss nmos_slvt nfin=1 m=32
Nload6_n11 code6 n11 code6 vss nmos_slvt nfin=1 m=64

* node n12
Nload0_n12 code0 n12 code0 vss nmos_slvt nfin=1 m=1
Nload1_n12 code1 n12 code1 vss nmos_slvt nfin=1 m=2
Nload2_n12 code2 n12 code2 vss nmos_slvt nfin=1 m=4
Nload3_n12 code3 n12 code3 vss nmos_slvt nfin=1 m=8
Nload4_n12 code4 n12 code4 vss nmos_slvt nfin=1 m=16
Nload5_n12 code5 n12 code5 vss nmos_slvt nfin=1 m=32
Nload6_n12 code6 n12 code6 vss nmos_slvt nfin=1 m=64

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
Cw_n11 n11 vss {0.15f*cscale*clkwire}
Cw_n12 n12 vss {0.15f*cscale*clkwire}
Cw_code0 code0 vss {0.15f*cscale*clkwire}
Cw_code1 code1 vss {0.15f*cscale*clkwire}
Cw_code2 code2 vss {0.15f*cscale*clkwire}
Cw_code3 code3 vss {0.15f*cscale*clkwire}
Cw_code4 code4 vss {0.15f*cscale*clkwire}
Cw_code5 code5 vss {0.15f*cscale*clkwire}
Cw_code6 code6 vss {0.15f*cscale*clkwire}
Cw_buffer buffer vss {0.15f*cscale*clkwire}
Cw_out out vss {0.15f*cscale*clkwire}
.ends delay_line
