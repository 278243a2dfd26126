deserialiser pair and divider, bit order and timing

.include ../cells/rx_div.sp
.include ../cells/deser4.sp

.param tcqeven=30p tcqodd=30p vernier=0

Vsupply vdd 0 {vdd}
Vground vss 0 0

* retime clock, 8 GHz, rising edges at 100 ps plus multiples of 125 ps
Vclock clocksource 0 PULSE(0 {vdd} 95p 10p 10p 52.5p 125p)
Rclock clocksource ckr 100

* reset released on a rising edge of ckr, half a cycle from the edges that clock the divider
Vreset resetsource 0 PWL(0 {vdd} 592.5p {vdd} 607.5p 0)
Rreset resetsource rst 1k

* retimed data, prbs7 changing tcqeven or tcqodd after each ckr rising edge
* the margin run swaps in alternating data whose edges move 1 ps a bit from bit 12 on,
* later from 70 ps on the even input and earlier from 10 ps on the odd input
Veven evenpattern 0 PWL(
+ 0 0 92.5p 0 107.5p {vdd*(1-vernier)} 842.5p {vdd*(1-vernier)} 857.5p 0 1592.5p 0
+ 1607.5p {vdd*(1-vernier)} 1717.5p {vdd*(1-vernier)} 1732.5p 0 2342.5p 0 2357.5p {vdd*(1-vernier)}
+ 2592.5p {vdd*(1-vernier)} 2607.5p 0 3092.5p 0 3107.5p {vdd*(1-vernier)} 3217.5p {vdd*(1-vernier)}
+ 3232.5p 0 3342.5p 0 3357.5p {vdd*(1-vernier)} 3467.5p {vdd*(1-vernier)} 3482.5p 0 3842.5p 0
+ 3857.5p {vdd*(1-vernier)} 4342.5p {vdd*(1-vernier)} 4357.5p 0 4592.5p 0 4607.5p {vdd*(1-vernier)}
+ 4717.5p {vdd*(1-vernier)} 4732.5p 0 5092.5p 0 5107.5p {vdd*(1-vernier)} 5217.5p {vdd*(1-vernier)}
+ 5232.5p 0 5342.5p 0 5357.5p {vdd*(1-vernier)} 5592.5p {vdd*(1-vernier)} 5607.5p 0 5842.5p 0
+ 5857.5p {vdd*(1-vernier)} 6217.5p {vdd*(1-vernier)} 6232.5p 0 6342.5p 0 6357.5p {vdd*(1-vernier)}
+ 6467.5p {vdd*(1-vernier)} 6482.5p 0
+ ) td={tcqeven}
Vevenmargin evensource evenpattern PWL(
+ 0 0 162.5p 0 177.5p {vdd*vernier} 287.5p {vdd*vernier} 302.5p 0 412.5p 0 427.5p {vdd*vernier}
+ 537.5p {vdd*vernier} 552.5p 0 662.5p 0 677.5p {vdd*vernier} 787.5p {vdd*vernier} 802.5p 0 912.5p 0
+ 927.5p {vdd*vernier} 1037.5p {vdd*vernier} 1052.5p 0 1162.5p 0 1177.5p {vdd*vernier}
+ 1287.5p {vdd*vernier} 1302.5p 0 1412.5p 0 1427.5p {vdd*vernier} 1537.5p {vdd*vernier} 1552.5p 0
+ 1662.5p 0 1677.5p {vdd*vernier} 1788.5p {vdd*vernier} 1803.5p 0 1914.5p 0 1929.5p {vdd*vernier}
+ 2040.5p {vdd*vernier} 2055.5p 0 2166.5p 0 2181.5p {vdd*vernier} 2292.5p {vdd*vernier} 2307.5p 0
+ 2418.5p 0 2433.5p {vdd*vernier} 2544.5p {vdd*vernier} 2559.5p 0 2670.5p 0 2685.5p {vdd*vernier}
+ 2796.5p {vdd*vernier} 2811.5p 0 2922.5p 0 2937.5p {vdd*vernier} 3048.5p {vdd*vernier} 3063.5p 0
+ 3174.5p 0 3189.5p {vdd*vernier} 3300.5p {vdd*vernier} 3315.5p 0 3426.5p 0 3441.5p {vdd*vernier}
+ 3552.5p {vdd*vernier} 3567.5p 0 3678.5p 0 3693.5p {vdd*vernier} 3804.5p {vdd*vernier} 3819.5p 0
+ 3930.5p 0 3945.5p {vdd*vernier} 4056.5p {vdd*vernier} 4071.5p 0 4182.5p 0 4197.5p {vdd*vernier}
+ 4308.5p {vdd*vernier} 4323.5p 0 4434.5p 0 4449.5p {vdd*vernier} 4560.5p {vdd*vernier} 4575.5p 0
+ 4686.5p 0 4701.5p {vdd*vernier} 4812.5p {vdd*vernier} 4827.5p 0 4938.5p 0 4953.5p {vdd*vernier}
+ 5064.5p {vdd*vernier} 5079.5p 0 5190.5p 0 5205.5p {vdd*vernier} 5316.5p {vdd*vernier} 5331.5p 0
+ 5442.5p 0 5457.5p {vdd*vernier} 5568.5p {vdd*vernier} 5583.5p 0 5694.5p 0 5709.5p {vdd*vernier}
+ 5820.5p {vdd*vernier} 5835.5p 0 5946.5p 0 5961.5p {vdd*vernier} 6072.5p {vdd*vernier} 6087.5p 0
+ 6198.5p 0 6213.5p {vdd*vernier} 6324.5p {vdd*vernier} 6339.5p 0 6450.5p 0 6465.5p {vdd*vernier}
+ 6576.5p {vdd*vernier} 6591.5p 0 6702.5p 0 6717.5p {vdd*vernier} 6828.5p {vdd*vernier} 6843.5p 0
+ 6954.5p 0 6969.5p {vdd*vernier} 7080.5p {vdd*vernier} 7095.5p 0 7206.5p 0 7221.5p {vdd*vernier}
+ 7332.5p {vdd*vernier} 7347.5p 0 7458.5p 0 7473.5p {vdd*vernier} 7584.5p {vdd*vernier} 7599.5p 0
+ 7710.5p 0 7725.5p {vdd*vernier} 7836.5p {vdd*vernier} 7851.5p 0 7962.5p 0 7977.5p {vdd*vernier}
+ 8088.5p {vdd*vernier} 8103.5p 0 8214.5p 0 8229.5p {vdd*vernier} 8340.5p {vdd*vernier} 8355.5p 0
+ 8466.5p 0 8481.5p {vdd*vernier} 8592.5p {vdd*vernier} 8607.5p 0 8718.5p 0 8733.5p {vdd*vernier}
+ 8844.5p {vdd*vernier} 8859.5p 0 8970.5p 0 8985.5p {vdd*vernier} 9096.5p {vdd*vernier} 9111.5p 0
+ )
Reven evensource even 200
Vodd oddpattern 0 PWL(
+ 0 0 217.5p 0 232.5p {vdd*(1-vernier)} 342.5p {vdd*(1-vernier)} 357.5p 0 467.5p 0
+ 482.5p {vdd*(1-vernier)} 717.5p {vdd*(1-vernier)} 732.5p 0 842.5p 0 857.5p {vdd*(1-vernier)}
+ 1342.5p {vdd*(1-vernier)} 1357.5p 0 1467.5p 0 1482.5p {vdd*(1-vernier)} 1717.5p {vdd*(1-vernier)}
+ 1732.5p 0 2092.5p 0 2107.5p {vdd*(1-vernier)} 2342.5p {vdd*(1-vernier)} 2357.5p 0 2467.5p 0
+ 2482.5p {vdd*(1-vernier)} 2592.5p {vdd*(1-vernier)} 2607.5p 0 2842.5p 0 2857.5p {vdd*(1-vernier)}
+ 2967.5p {vdd*(1-vernier)} 2982.5p 0 3092.5p 0 3107.5p {vdd*(1-vernier)} 3467.5p {vdd*(1-vernier)}
+ 3482.5p 0 3592.5p 0 3607.5p {vdd*(1-vernier)} 3967.5p {vdd*(1-vernier)} 3982.5p 0 4217.5p 0
+ 4232.5p {vdd*(1-vernier)} 4467.5p {vdd*(1-vernier)} 4482.5p 0 4717.5p 0 4732.5p {vdd*(1-vernier)}
+ 4842.5p {vdd*(1-vernier)} 4857.5p 0 4967.5p 0 4982.5p {vdd*(1-vernier)} 5092.5p {vdd*(1-vernier)}
+ 5107.5p 0 5217.5p 0 5232.5p {vdd*(1-vernier)} 5342.5p {vdd*(1-vernier)} 5357.5p 0 5467.5p 0
+ 5482.5p {vdd*(1-vernier)} 6342.5p {vdd*(1-vernier)} 6357.5p 0
+ ) td={tcqodd}
Voddmargin oddsource oddpattern PWL(
+ 0 0 102.5p 0 117.5p {vdd*vernier} 227.5p {vdd*vernier} 242.5p 0 352.5p 0 367.5p {vdd*vernier}
+ 477.5p {vdd*vernier} 492.5p 0 602.5p 0 617.5p {vdd*vernier} 727.5p {vdd*vernier} 742.5p 0 852.5p 0
+ 867.5p {vdd*vernier} 977.5p {vdd*vernier} 992.5p 0 1102.5p 0 1117.5p {vdd*vernier}
+ 1227.5p {vdd*vernier} 1242.5p 0 1352.5p 0 1367.5p {vdd*vernier} 1477.5p {vdd*vernier} 1492.5p 0
+ 1602.5p 0 1617.5p {vdd*vernier} 1726.5p {vdd*vernier} 1741.5p 0 1850.5p 0 1865.5p {vdd*vernier}
+ 1974.5p {vdd*vernier} 1989.5p 0 2098.5p 0 2113.5p {vdd*vernier} 2222.5p {vdd*vernier} 2237.5p 0
+ 2346.5p 0 2361.5p {vdd*vernier} 2470.5p {vdd*vernier} 2485.5p 0 2594.5p 0 2609.5p {vdd*vernier}
+ 2718.5p {vdd*vernier} 2733.5p 0 2842.5p 0 2857.5p {vdd*vernier} 2966.5p {vdd*vernier} 2981.5p 0
+ 3090.5p 0 3105.5p {vdd*vernier} 3214.5p {vdd*vernier} 3229.5p 0 3338.5p 0 3353.5p {vdd*vernier}
+ 3462.5p {vdd*vernier} 3477.5p 0 3586.5p 0 3601.5p {vdd*vernier} 3710.5p {vdd*vernier} 3725.5p 0
+ 3834.5p 0 3849.5p {vdd*vernier} 3958.5p {vdd*vernier} 3973.5p 0 4082.5p 0 4097.5p {vdd*vernier}
+ 4206.5p {vdd*vernier} 4221.5p 0 4330.5p 0 4345.5p {vdd*vernier} 4454.5p {vdd*vernier} 4469.5p 0
+ 4578.5p 0 4593.5p {vdd*vernier} 4702.5p {vdd*vernier} 4717.5p 0 4826.5p 0 4841.5p {vdd*vernier}
+ 4950.5p {vdd*vernier} 4965.5p 0 5074.5p 0 5089.5p {vdd*vernier} 5198.5p {vdd*vernier} 5213.5p 0
+ 5322.5p 0 5337.5p {vdd*vernier} 5446.5p {vdd*vernier} 5461.5p 0 5570.5p 0 5585.5p {vdd*vernier}
+ 5694.5p {vdd*vernier} 5709.5p 0 5818.5p 0 5833.5p {vdd*vernier} 5942.5p {vdd*vernier} 5957.5p 0
+ 6066.5p 0 6081.5p {vdd*vernier} 6190.5p {vdd*vernier} 6205.5p 0 6314.5p 0 6329.5p {vdd*vernier}
+ 6438.5p {vdd*vernier} 6453.5p 0 6562.5p 0 6577.5p {vdd*vernier} 6686.5p {vdd*vernier} 6701.5p 0
+ 6810.5p 0 6825.5p {vdd*vernier} 6934.5p {vdd*vernier} 6949.5p 0 7058.5p 0 7073.5p {vdd*vernier}
+ 7182.5p {vdd*vernier} 7197.5p 0 7306.5p 0 7321.5p {vdd*vernier} 7430.5p {vdd*vernier} 7445.5p 0
+ 7554.5p 0 7569.5p {vdd*vernier} 7678.5p {vdd*vernier} 7693.5p 0 7802.5p 0 7817.5p {vdd*vernier}
+ 7926.5p {vdd*vernier} 7941.5p 0 8050.5p 0 8065.5p {vdd*vernier} 8174.5p {vdd*vernier} 8189.5p 0
+ 8298.5p 0 8313.5p {vdd*vernier} 8422.5p {vdd*vernier} 8437.5p 0 8546.5p 0 8561.5p {vdd*vernier}
+ 8670.5p {vdd*vernier} 8685.5p 0 8794.5p 0 8809.5p {vdd*vernier} 8918.5p {vdd*vernier} 8933.5p 0
+ )
Rodd oddsource odd 200

Xdivider ckr rst ck4 ck4b ck2 ck2b vdd vss rx_div
Xeven even ck4 ck4b ck2 ck2b qe0 qe1 qe2 qe3 vdd vss deser4
Xodd odd ck4 ck4b ck2 ck2b qo0 qo1 qo2 qo3 vdd vss deser4

* logic input pins
Cqe0 qe0 0 1f
Cqe1 qe1 0 1f
Cqe2 qe2 0 1f
Cqe3 qe3 0 1f
Cqo0 qo0 0 1f
Cqo1 qo1 0 1f
Cqo2 qo2 0 1f
Cqo3 qo3 0 1f
Cck2 ck2 0 1f
Cck2b ck2b 0 1f

* uic because the operating point of the latches does not converge at the fast corner
.control
set wr_singlescale
set wr_vecnames
tran 1p 6.7n uic
wrdata deser_nominal.data v(vdd) i(vsupply) v(ckr) v(ck4) v(ck4b) v(ck2) v(ck2b) v(even) v(odd) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3) v(xeven.sample) v(xeven.word) v(xeven.riseslave) v(xeven.fallalign) v(xodd.sample) v(xodd.word) v(xodd.riseslave) v(xodd.fallalign)
alterparam tcqeven=10p
alterparam tcqodd=70p
reset
tran 1p 6.7n uic
wrdata deser_ends.data v(vdd) i(vsupply) v(ckr) v(ck4) v(ck4b) v(ck2) v(ck2b) v(even) v(odd) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3) v(xeven.sample) v(xeven.word) v(xeven.riseslave) v(xeven.fallalign) v(xodd.sample) v(xodd.word) v(xodd.riseslave) v(xodd.fallalign)
alterparam tcqeven=30p
alterparam tcqodd=30p
alterparam vernier=1
reset
tran 1p 9.1n uic
wrdata deser_margin.data v(vdd) i(vsupply) v(ckr) v(ck4) v(ck4b) v(ck2) v(ck2b) v(even) v(odd) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3) v(xeven.sample) v(xeven.word) v(xeven.riseslave) v(xeven.fallalign) v(xodd.sample) v(xodd.word) v(xodd.riseslave) v(xodd.fallalign)
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
