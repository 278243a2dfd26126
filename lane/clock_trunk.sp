.subckt clock_trunk_side ck ckb t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 t6 tb6 t7 tb7 t8 tb8 vdd vss

* segment 1 sits at the centre driver point, segment 8 at the outermost lane
Xsegment1 ck ckb k1 kb1 t1 tb1 vdd vss clk_dist
Xsegment2 k1 kb1 k2 kb2 t2 tb2 vdd vss clk_dist
Xsegment3 k2 kb2 k3 kb3 t3 tb3 vdd vss clk_dist
Xsegment4 k3 kb3 k4 kb4 t4 tb4 vdd vss clk_dist
Xsegment5 k4 kb4 k5 kb5 t5 tb5 vdd vss clk_dist
Xsegment6 k5 kb5 k6 kb6 t6 tb6 vdd vss clk_dist
Xsegment7 k6 kb6 k7 kb7 t7 tb7 vdd vss clk_dist
Xsegment8 k7 kb7 last lastb t8 tb8 vdd vss clk_dist
.ends clock_trunk_side

.subckt clock_trunk ck ckb lt1 ltb1 lt2 ltb2 lt3 ltb3 lt4 ltb4 lt5 ltb5 lt6 ltb6 lt7 ltb7 lt8 ltb8
+ rt1 rtb1 rt2 rtb2 rt3 rtb3 rt4 rtb4 rt5 rtb5 rt6 rtb6 rt7 rtb7 rt8 rtb8 vdd vss
Xleft ck ckb lt1 ltb1 lt2 ltb2 lt3 ltb3 lt4 ltb4 lt5 ltb5 lt6 ltb6 lt7 ltb7 lt8 ltb8 vdd vss clock_trunk_side
Xright ck ckb rt1 rtb1 rt2 rtb2 rt3 rtb3 rt4 rtb4 rt5 rtb5 rt6 rtb6 rt7 rtb7 rt8 rtb8 vdd vss clock_trunk_side
.ends clock_trunk
