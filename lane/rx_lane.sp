.subckt rx_lane pad ck ckb vb ce6 ce5 ce4 ce3 ce2 ce1 ce0 co6 co5 co4 co3 co2 co1 co0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 rst
+ e0 e1 e2 e3 o0 o1 o2 o3 ck2 ck2b vdd vddclk vss

* coupling network
Xcouple pad in vb vss rx_coupling

* delay lines, one per edge
Xline_even ck ce6 ce5 ce4 ce3 ce2 ce1 ce0 cke vddclk vss delay_line
Xline_odd ckb co6 co5 co4 co3 co2 co1 co0 cko vddclk vss delay_line

* slicers
Xslicer_even in vb cke te5 te4 te3 te2 te1 te0 dec_even dec_even_b vdd vss slicer
Xslicer_odd in vb cko to5 to4 to3 to2 to1 to0 dec_odd dec_odd_b vdd vss slicer

* retiming into the even domain
Xretime dec_even dec_odd cke cko ret_even ret_odd ckr vdd vss rx_retime
Xdivide ckr rst ck4 ck4b ck2 ck2b vdd vss rx_div

* deserialisers
Xdeser_even ret_even ck4 ck4b ck2 ck2b e0 e1 e2 e3 vdd vss deser4
Xdeser_odd ret_odd ck4 ck4b ck2 ck2b o0 o1 o2 o3 vdd vss deser4
.ends rx_lane
