.subckt delay_line in c6 c5 c4 c3 c2 c1 c0 out vdd vss

* 28 equal stages
* 5 fins hold every node within half a period at slow with doubled wires and all units on
* 4 fins gave more range, but there the longest codes reversed
Nstage1p n1 in vdd vdd pmos_lvt nfin=5
Nstage1n n1 in vss vss nmos_lvt nfin=5
Nstage2p n2 n1 vdd vdd pmos_lvt nfin=5
Nstage2n n2 n1 vss vss nmos_lvt nfin=5
Nstage3p n3 n2 vdd vdd pmos_lvt nfin=5
Nstage3n n3 n2 vss vss nmos_lvt nfin=5
Nstage4p n4 r4 vdd vdd pmos_lvt nfin=5
Nstage4n n4 r4 vss vss nmos_lvt nfin=5
Nstage5p n5 n4 vdd vdd pmos_lvt nfin=5
Nstage5n n5 n4 vss vss nmos_lvt nfin=5
Nstage6p n6 n5 vdd vdd pmos_lvt nfin=5
Nstage6n n6 n5 vss vss nmos_lvt nfin=5
Nstage7p n7 n6 vdd vdd pmos_lvt nfin=5
Nstage7n n7 n6 vss vss nmos_lvt nfin=5
Nstage8p n8 r8 vdd vdd pmos_lvt nfin=5
Nstage8n n8 r8 vss vss nmos_lvt nfin=5
Nstage9p n9 n8 vdd vdd pmos_lvt nfin=5
Nstage9n n9 n8 vss vss nmos_lvt nfin=5
Nstage10p n10 n9 vdd vdd pmos_lvt nfin=5
Nstage10n n10 n9 vss vss nmos_lvt nfin=5
Nstage11p n11 n10 vdd vdd pmos_lvt nfin=5
Nstage11n n11 n10 vss vss nmos_lvt nfin=5
Nstage12p n12 r12 vdd vdd pmos_lvt nfin=5
Nstage12n n12 r12 vss vss nmos_lvt nfin=5
Nstage13p n13 n12 vdd vdd pmos_lvt nfin=5
Nstage13n n13 n12 vss vss nmos_lvt nfin=5
Nstage14p n14 n13 vdd vdd pmos_lvt nfin=5
Nstage14n n14 n13 vss vss nmos_lvt nfin=5
Nstage15p n15 n14 vdd vdd pmos_lvt nfin=5
Nstage15n n15 n14 vss vss nmos_lvt nfin=5
Nstage16p n16 r16 vdd vdd pmos_lvt nfin=5
Nstage16n n16 r16 vss vss nmos_lvt nfin=5
Nstage17p n17 n16 vdd vdd pmos_lvt nfin=5
Nstage17n n17 n16 vss vss nmos_lvt nfin=5
Nstage18p n18 n17 vdd vdd pmos_lvt nfin=5
Nstage18n n18 n17 vss vss nmos_lvt nfin=5
Nstage19p n19 n18 vdd vdd pmos_lvt nfin=5
Nstage19n n19 n18 vss vss nmos_lvt nfin=5
Nstage20p n20 r20 vdd vdd pmos_lvt nfin=5
Nstage20n n20 r20 vss vss nmos_lvt nfin=5
Nstage21p n21 n20 vdd vdd pmos_lvt nfin=5
Nstage21n n21 n20 vss vss nmos_lvt nfin=5
Nstage22p n22 n21 vdd vdd pmos_lvt nfin=5
Nstage22n n22 n21 vss vss nmos_lvt nfin=5
Nstage23p n23 n22 vdd vdd pmos_lvt nfin=5
Nstage23n n23 n22 vss vss nmos_lvt nfin=5
Nstage24p n24 r24 vdd vdd pmos_lvt nfin=5
Nstage24n n24 r24 vss vss nmos_lvt nfin=5
Nstage25p n25 n24 vdd vdd pmos_lvt nfin=5
Nstage25n n25 n24 vss vss nmos_lvt nfin=5
Nstage26p n26 n25 vdd vdd pmos_lvt nfin=5
Nstage26n n26 n25 vss vss nmos_lvt nfin=5
Nstage27p n27 n26 vdd vdd pmos_lvt nfin=5
Nstage27n n27 n26 vss vss nmos_lvt nfin=5
Nstage28p n28 r28 vdd vdd pmos_lvt nfin=5
Nstage28n n28 r28 vss vss nmos_lvt nfin=5

* output buffer into the slicer clock input
Nbufferp buffer rbuffer vdd vdd pmos_lvt nfin=5
Nbuffern buffer rbuffer vss vss nmos_lvt nfin=5
Noutp out buffer vdd vdd pmos_lvt nfin=8
Noutn out buffer vss vss nmos_lvt nfin=8

* code complements
* every unit draws its channel charge from these nets, so they are driven inside the cell
* fins follow the bit weight, so every bit settles in about the same time after a code change
Ncomplement0p code0 c0 vdd vdd pmos_lvt nfin=2
Ncomplement0n code0 c0 vss vss nmos_lvt nfin=2
Ncomplement1p code1 c1 vdd vdd pmos_lvt nfin=2
Ncomplement1n code1 c1 vss vss nmos_lvt nfin=2
Ncomplement2p code2 c2 vdd vdd pmos_lvt nfin=4
Ncomplement2n code2 c2 vss vss nmos_lvt nfin=4
Ncomplement3p code3 c3 vdd vdd pmos_lvt nfin=8
Ncomplement3n code3 c3 vss vss nmos_lvt nfin=8
Ncomplement4p code4 c4 vdd vdd pmos_lvt nfin=16
Ncomplement4n code4 c4 vss vss nmos_lvt nfin=16
Ncomplement5p code5 c5 vdd vdd pmos_lvt nfin=32
Ncomplement5n code5 c5 vss vss nmos_lvt nfin=32
Ncomplement6p code6 c6 vdd vdd pmos_lvt nfin=64
Ncomplement6n code6 c6 vss vss nmos_lvt nfin=64

* mos capacitor loads, one-fin nmos_slvt units with source and drain on the bit's complement
* bits 1 to 6 put 2^(k-1) units on every node, bit 0 one unit on 14 nodes in rising and falling pairs
* so every bit is spread evenly over the line and the weights stay binary at every corner

* node n1
Nload1_n1 code1 n1 code1 vss nmos_slvt nfin=1 m=1
Nload2_n1 code2 n1 code2 vss nmos_slvt nfin=1 m=2
Nload3_n1 code3 n1 code3 vss nmos_slvt nfin=1 m=4
Nload4_n1 code4 n1 code4 vss nmos_slvt nfin=1 m=8
Nload5_n1 code5 n1 code5 vss nmos_slvt nfin=1 m=16
Nload6_n1 code6 n1 code6 vss nmos_slvt nfin=1 m=32

* node n2
Nload0_n2 code0 n2 code0 vss nmos_slvt nfin=1 m=1
Nload1_n2 code1 n2 code1 vss nmos_slvt nfin=1 m=1
Nload2_n2 code2 n2 code2 vss nmos_slvt nfin=1 m=2
Nload3_n2 code3 n2 code3 vss nmos_slvt nfin=1 m=4
Nload4_n2 code4 n2 code4 vss nmos_slvt nfin=1 m=8
Nload5_n2 code5 n2 code5 vss nmos_slvt nfin=1 m=16
Nload6_n2 code6 n2 code6 vss nmos_slvt nfin=1 m=32

* node n3
Nload0_n3 code0 n3 code0 vss nmos_slvt nfin=1 m=1
Nload1_n3 code1 n3 code1 vss nmos_slvt nfin=1 m=1
Nload2_n3 code2 n3 code2 vss nmos_slvt nfin=1 m=2
Nload3_n3 code3 n3 code3 vss nmos_slvt nfin=1 m=4
Nload4_n3 code4 n3 code4 vss nmos_slvt nfin=1 m=8
Nload5_n3 code5 n3 code5 vss nmos_slvt nfin=1 m=16
Nload6_n3 code6 n3 code6 vss nmos_slvt nfin=1 m=32

* node n4
Nload1_n4 code1 n4 code1 vss nmos_slvt nfin=1 m=1
Nload2_n4 code2 n4 code2 vss nmos_slvt nfin=1 m=2
Nload3_n4 code3 n4 code3 vss nmos_slvt nfin=1 m=4
Nload4_n4 code4 n4 code4 vss nmos_slvt nfin=1 m=8
Nload5_n4 code5 n4 code5 vss nmos_slvt nfin=1 m=16
Nload6_n4 code6 n4 code6 vss nmos_slvt nfin=1 m=32

* node n5
Nload1_n5 code1 n5 code1 vss nmos_slvt nfin=1 m=1
Nload2_n5 code2 n5 code2 vss nmos_slvt nfin=1 m=2
Nload3_n5 code3 n5 code3 vss nmos_slvt nfin=1 m=4
Nload4_n5 code4 n5 code4 vss nmos_slvt nfin=1 m=8
Nload5_n5 code5 n5 code5 vss nmos_slvt nfin=1 m=16
Nload6_n5 code6 n5 code6 vss nmos_slvt nfin=1 m=32

* node n6
Nload0_n6 code0 n6 code0 vss nmos_slvt nfin=1 m=1
Nload1_n6 code1 n6 code1 vss nmos_slvt nfin=1 m=1
Nload2_n6 code2 n6 code2 vss nmos_slvt nfin=1 m=2
Nload3_n6 code3 n6 code3 vss nmos_slvt nfin=1 m=4
Nload4_n6 code4 n6 code4 vss nmos_slvt nfin=1 m=8
Nload5_n6 code5 n6 code5 vss nmos_slvt nfin=1 m=16
Nload6_n6 code6 n6 code6 vss nmos_slvt nfin=1 m=32

* node n7
Nload0_n7 code0 n7 code0 vss nmos_slvt nfin=1 m=1
Nload1_n7 code1 n7 code1 vss nmos_slvt nfin=1 m=1
Nload2_n7 code2 n7 code2 vss nmos_slvt nfin=1 m=2
Nload3_n7 code3 n7 code3 vss nmos_slvt nfin=1 m=4
Nload4_n7 code4 n7 code4 vss nmos_slvt nfin=1 m=8
Nload5_n7 code5 n7 code5 vss nmos_slvt nfin=1 m=16
Nload6_n7 code6 n7 code6 vss nmos_slvt nfin=1 m=32

* node n8
Nload1_n8 code1 n8 code1 vss nmos_slvt nfin=1 m=1
Nload2_n8 code2 n8 code2 vss nmos_slvt nfin=1 m=2
Nload3_n8 code3 n8 code3 vss nmos_slvt nfin=1 m=4
Nload4_n8 code4 n8 code4 vss nmos_slvt nfin=1 m=8
Nload5_n8 code5 n8 code5 vss nmos_slvt nfin=1 m=16
Nload6_n8 code6 n8 code6 vss nmos_slvt nfin=1 m=32

* node n9
Nload1_n9 code1 n9 code1 vss nmos_slvt nfin=1 m=1
Nload2_n9 code2 n9 code2 vss nmos_slvt nfin=1 m=2
Nload3_n9 code3 n9 code3 vss nmos_slvt nfin=1 m=4
Nload4_n9 code4 n9 code4 vss nmos_slvt nfin=1 m=8
Nload5_n9 code5 n9 code5 vss nmos_slvt nfin=1 m=16
Nload6_n9 code6 n9 code6 vss nmos_slvt nfin=1 m=32

* node n10
Nload0_n10 code0 n10 code0 vss nmos_slvt nfin=1 m=1
Nload1_n10 code1 n10 code1 vss nmos_slvt nfin=1 m=1
Nload2_n10 code2 n10 code2 vss nmos_slvt nfin=1 m=2
Nload3_n10 code3 n10 code3 vss nmos_slvt nfin=1 m=4
Nload4_n10 code4 n10 code4 vss nmos_slvt nfin=1 m=8
Nload5_n10 code5 n10 code5 vss nmos_slvt nfin=1 m=16
Nload6_n10 code6 n10 code6 vss nmos_slvt nfin=1 m=32

* node n11
Nload0_n11 code0 n11 code0 vss nmos_slvt nfin=1 m=1
Nload1_n11 code1 n11 code1 vss nmos_slvt nfin=1 m=1
Nload2_n11 code2 n11 code2 vss nmos_slvt nfin=1 m=2
Nload3_n11 code3 n11 code3 vss nmos_slvt nfin=1 m=4
Nload4_n11 code4 n11 code4 vss nmos_slvt nfin=1 m=8
Nload5_n11 code5 n11 code5 vss nmos_slvt nfin=1 m=16
Nload6_n11 code6 n11 code6 vss nmos_slvt nfin=1 m=32

* node n12
Nload1_n12 code1 n12 code1 vss nmos_slvt nfin=1 m=1
Nload2_n12 code2 n12 code2 vss nmos_slvt nfin=1 m=2
Nload3_n12 code3 n12 code3 vss nmos_slvt nfin=1 m=4
Nload4_n12 code4 n12 code4 vss nmos_slvt nfin=1 m=8
Nload5_n12 code5 n12 code5 vss nmos_slvt nfin=1 m=16
Nload6_n12 code6 n12 code6 vss nmos_slvt nfin=1 m=32

* node n13
Nload1_n13 code1 n13 code1 vss nmos_slvt nfin=1 m=1
Nload2_n13 code2 n13 code2 vss nmos_slvt nfin=1 m=2
Nload3_n13 code3 n13 code3 vss nmos_slvt nfin=1 m=4
Nload4_n13 code4 n13 code4 vss nmos_slvt nfin=1 m=8
Nload5_n13 code5 n13 code5 vss nmos_slvt nfin=1 m=16
Nload6_n13 code6 n13 code6 vss nmos_slvt nfin=1 m=32

* node n14
Nload0_n14 code0 n14 code0 vss nmos_slvt nfin=1 m=1
Nload1_n14 code1 n14 code1 vss nmos_slvt nfin=1 m=1
Nload2_n14 code2 n14 code2 vss nmos_slvt nfin=1 m=2
Nload3_n14 code3 n14 code3 vss nmos_slvt nfin=1 m=4
Nload4_n14 code4 n14 code4 vss nmos_slvt nfin=1 m=8
Nload5_n14 code5 n14 code5 vss nmos_slvt nfin=1 m=16
Nload6_n14 code6 n14 code6 vss nmos_slvt nfin=1 m=32

* node n15
Nload0_n15 code0 n15 code0 vss nmos_slvt nfin=1 m=1
Nload1_n15 code1 n15 code1 vss nmos_slvt nfin=1 m=1
Nload2_n15 code2 n15 code2 vss nmos_slvt nfin=1 m=2
Nload3_n15 code3 n15 code3 vss nmos_slvt nfin=1 m=4
Nload4_n15 code4 n15 code4 vss nmos_slvt nfin=1 m=8
Nload5_n15 code5 n15 code5 vss nmos_slvt nfin=1 m=16
Nload6_n15 code6 n15 code6 vss nmos_slvt nfin=1 m=32

* node n16
Nload1_n16 code1 n16 code1 vss nmos_slvt nfin=1 m=1
Nload2_n16 code2 n16 code2 vss nmos_slvt nfin=1 m=2
Nload3_n16 code3 n16 code3 vss nmos_slvt nfin=1 m=4
Nload4_n16 code4 n16 code4 vss nmos_slvt nfin=1 m=8
Nload5_n16 code5 n16 code5 vss nmos_slvt nfin=1 m=16
Nload6_n16 code6 n16 code6 vss nmos_slvt nfin=1 m=32

* node n17
Nload1_n17 code1 n17 code1 vss nmos_slvt nfin=1 m=1
Nload2_n17 code2 n17 code2 vss nmos_slvt nfin=1 m=2
Nload3_n17 code3 n17 code3 vss nmos_slvt nfin=1 m=4
Nload4_n17 code4 n17 code4 vss nmos_slvt nfin=1 m=8
Nload5_n17 code5 n17 code5 vss nmos_slvt nfin=1 m=16
Nload6_n17 code6 n17 code6 vss nmos_slvt nfin=1 m=32

* node n18
Nload0_n18 code0 n18 code0 vss nmos_slvt nfin=1 m=1
Nload1_n18 code1 n18 code1 vss nmos_slvt nfin=1 m=1
Nload2_n18 code2 n18 code2 vss nmos_slvt nfin=1 m=2
Nload3_n18 code3 n18 code3 vss nmos_slvt nfin=1 m=4
Nload4_n18 code4 n18 code4 vss nmos_slvt nfin=1 m=8
Nload5_n18 code5 n18 code5 vss nmos_slvt nfin=1 m=16
Nload6_n18 code6 n18 code6 vss nmos_slvt nfin=1 m=32

* node n19
Nload0_n19 code0 n19 code0 vss nmos_slvt nfin=1 m=1
Nload1_n19 code1 n19 code1 vss nmos_slvt nfin=1 m=1
Nload2_n19 code2 n19 code2 vss nmos_slvt nfin=1 m=2
Nload3_n19 code3 n19 code3 vss nmos_slvt nfin=1 m=4
Nload4_n19 code4 n19 code4 vss nmos_slvt nfin=1 m=8
Nload5_n19 code5 n19 code5 vss nmos_slvt nfin=1 m=16
Nload6_n19 code6 n19 code6 vss nmos_slvt nfin=1 m=32

* node n20
Nload1_n20 code1 n20 code1 vss nmos_slvt nfin=1 m=1
Nload2_n20 code2 n20 code2 vss nmos_slvt nfin=1 m=2
Nload3_n20 code3 n20 code3 vss nmos_slvt nfin=1 m=4
Nload4_n20 code4 n20 code4 vss nmos_slvt nfin=1 m=8
Nload5_n20 code5 n20 code5 vss nmos_slvt nfin=1 m=16
Nload6_n20 code6 n20 code6 vss nmos_slvt nfin=1 m=32

* node n21
Nload1_n21 code1 n21 code1 vss nmos_slvt nfin=1 m=1
Nload2_n21 code2 n21 code2 vss nmos_slvt nfin=1 m=2
Nload3_n21 code3 n21 code3 vss nmos_slvt nfin=1 m=4
Nload4_n21 code4 n21 code4 vss nmos_slvt nfin=1 m=8
Nload5_n21 code5 n21 code5 vss nmos_slvt nfin=1 m=16
Nload6_n21 code6 n21 code6 vss nmos_slvt nfin=1 m=32

* node n22
Nload0_n22 code0 n22 code0 vss nmos_slvt nfin=1 m=1
Nload1_n22 code1 n22 code1 vss nmos_slvt nfin=1 m=1
Nload2_n22 code2 n22 code2 vss nmos_slvt nfin=1 m=2
Nload3_n22 code3 n22 code3 vss nmos_slvt nfin=1 m=4
Nload4_n22 code4 n22 code4 vss nmos_slvt nfin=1 m=8
Nload5_n22 code5 n22 code5 vss nmos_slvt nfin=1 m=16
Nload6_n22 code6 n22 code6 vss nmos_slvt nfin=1 m=32

* node n23
Nload0_n23 code0 n23 code0 vss nmos_slvt nfin=1 m=1
Nload1_n23 code1 n23 code1 vss nmos_slvt nfin=1 m=1
Nload2_n23 code2 n23 code2 vss nmos_slvt nfin=1 m=2
Nload3_n23 code3 n23 code3 vss nmos_slvt nfin=1 m=4
Nload4_n23 code4 n23 code4 vss nmos_slvt nfin=1 m=8
Nload5_n23 code5 n23 code5 vss nmos_slvt nfin=1 m=16
Nload6_n23 code6 n23 code6 vss nmos_slvt nfin=1 m=32

* node n24
Nload1_n24 code1 n24 code1 vss nmos_slvt nfin=1 m=1
Nload2_n24 code2 n24 code2 vss nmos_slvt nfin=1 m=2
Nload3_n24 code3 n24 code3 vss nmos_slvt nfin=1 m=4
Nload4_n24 code4 n24 code4 vss nmos_slvt nfin=1 m=8
Nload5_n24 code5 n24 code5 vss nmos_slvt nfin=1 m=16
Nload6_n24 code6 n24 code6 vss nmos_slvt nfin=1 m=32

* node n25
Nload1_n25 code1 n25 code1 vss nmos_slvt nfin=1 m=1
Nload2_n25 code2 n25 code2 vss nmos_slvt nfin=1 m=2
Nload3_n25 code3 n25 code3 vss nmos_slvt nfin=1 m=4
Nload4_n25 code4 n25 code4 vss nmos_slvt nfin=1 m=8
Nload5_n25 code5 n25 code5 vss nmos_slvt nfin=1 m=16
Nload6_n25 code6 n25 code6 vss nmos_slvt nfin=1 m=32

* node n26
Nload0_n26 code0 n26 code0 vss nmos_slvt nfin=1 m=1
Nload1_n26 code1 n26 code1 vss nmos_slvt nfin=1 m=1
Nload2_n26 code2 n26 code2 vss nmos_slvt nfin=1 m=2
Nload3_n26 code3 n26 code3 vss nmos_slvt nfin=1 m=4
Nload4_n26 code4 n26 code4 vss nmos_slvt nfin=1 m=8
Nload5_n26 code5 n26 code5 vss nmos_slvt nfin=1 m=16
Nload6_n26 code6 n26 code6 vss nmos_slvt nfin=1 m=32

* node n27
Nload0_n27 code0 n27 code0 vss nmos_slvt nfin=1 m=1
Nload1_n27 code1 n27 code1 vss nmos_slvt nfin=1 m=1
Nload2_n27 code2 n27 code2 vss nmos_slvt nfin=1 m=2
Nload3_n27 code3 n27 code3 vss nmos_slvt nfin=1 m=4
Nload4_n27 code4 n27 code4 vss nmos_slvt nfin=1 m=8
Nload5_n27 code5 n27 code5 vss nmos_slvt nfin=1 m=16
Nload6_n27 code6 n27 code6 vss nmos_slvt nfin=1 m=32

* node n28
Nload1_n28 code1 n28 code1 vss nmos_slvt nfin=1 m=1
Nload2_n28 code2 n28 code2 vss nmos_slvt nfin=1 m=2
Nload3_n28 code3 n28 code3 vss nmos_slvt nfin=1 m=4
Nload4_n28 code4 n28 code4 vss nmos_slvt nfin=1 m=8
Nload5_n28 code5 n28 code5 vss nmos_slvt nfin=1 m=16
Nload6_n28 code6 n28 code6 vss nmos_slvt nfin=1 m=32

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
Cw_n13 n13 vss {0.15f*cscale*clkwire}
Cw_n14 n14 vss {0.15f*cscale*clkwire}
Cw_n15 n15 vss {0.15f*cscale*clkwire}
Cw_n16 n16 vss {0.15f*cscale*clkwire}
Cw_n17 n17 vss {0.15f*cscale*clkwire}
Cw_n18 n18 vss {0.15f*cscale*clkwire}
Cw_n19 n19 vss {0.15f*cscale*clkwire}
Cw_n20 n20 vss {0.15f*cscale*clkwire}
Cw_n21 n21 vss {0.15f*cscale*clkwire}
Cw_n22 n22 vss {0.15f*cscale*clkwire}
Cw_n23 n23 vss {0.15f*cscale*clkwire}
Cw_n24 n24 vss {0.15f*cscale*clkwire}
Cw_n25 n25 vss {0.15f*cscale*clkwire}
Cw_n26 n26 vss {0.15f*cscale*clkwire}
Cw_n27 n27 vss {0.15f*cscale*clkwire}
Cw_n28 n28 vss {0.15f*cscale*clkwire}
Cw_code0 code0 vss {0.15f*cscale*clkwire}
Cw_code1 code1 vss {0.15f*cscale*clkwire}
Cw_code2 code2 vss {0.15f*cscale*clkwire}
Cw_code3 code3 vss {0.15f*cscale*clkwire}
Cw_code4 code4 vss {0.15f*cscale*clkwire}
Cw_code5 code5 vss {0.15f*cscale*clkwire}
Cw_code6 code6 vss {0.15f*cscale*clkwire}
Cw_buffer buffer vss {0.15f*cscale*clkwire}
Cw_out out vss {0.15f*cscale*clkwire}
Cw_r4 r4 vss {0.15f*cscale*clkwire}
Cw_r8 r8 vss {0.15f*cscale*clkwire}
Cw_r12 r12 vss {0.15f*cscale*clkwire}
Cw_r16 r16 vss {0.15f*cscale*clkwire}
Cw_r20 r20 vss {0.15f*cscale*clkwire}
Cw_r24 r24 vss {0.15f*cscale*clkwire}
Cw_r28 r28 vss {0.15f*cscale*clkwire}
Cw_rbuffer rbuffer vss {0.15f*cscale*clkwire}

* duty restore at every fourth stage input and the buffer input
* an ac-coupled input biased from its own stage output slices at the mean of the loaded node before it
* without it the trunk's duty error under mismatch closed the narrow pulse at slow with every unit on
* four stages apart, the pulse cannot fall below 50 ps between restores
* 5 fF against about 1 fF of gate and wire passes nearly 90 % of the swing
* 100 kohm sets about 0.7 ns at slow, long against a period, so the bias barely ripples
* with 50 kohm the bias drifted far enough in the benches' missing marker pulse to add an edge
Crestore4 n3 r4 {5f*cscale}
Rrestore4 n4 r4 {100k*rscale}
Crestore8 n7 r8 {5f*cscale}
Rrestore8 n8 r8 {100k*rscale}
Crestore12 n11 r12 {5f*cscale}
Rrestore12 n12 r12 {100k*rscale}
Crestore16 n15 r16 {5f*cscale}
Rrestore16 n16 r16 {100k*rscale}
Crestore20 n19 r20 {5f*cscale}
Rrestore20 n20 r20 {100k*rscale}
Crestore24 n23 r24 {5f*cscale}
Rrestore24 n24 r24 {100k*rscale}
Crestore28 n27 r28 {5f*cscale}
Rrestore28 n28 r28 {100k*rscale}
Crestorebuffer n28 rbuffer {5f*cscale}
Rrestorebuffer buffer rbuffer {100k*rscale}
.ends delay_line
