transmitter timing: serialiser order, input window, clock to q, forwarded clock duty
.include ../cells/tx_mux2.sp
.include ../cells/tx_div2.sp
.include ../cells/tx_driver.sp
.include ../lane/tx_lane.sp
.include ../lane/tx_clock.sp

vsupply vdd 0 {vdd}

* 8 GHz clock through 50 ohm, rising at 25 ps + n x 125 ps
vclock ck8source 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)
vclockbar ck8barsource 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Rclock ck8source ck8 50
Rclockbar ck8barsource ck8b 50

* reset released between ck8 edges
vreset rstsource 0 pwl(0 {vdd} 290p {vdd} 310p 0)
Rreset rstsource rst 200

* data through 200 ohm with 20 ps edges
* words aa, cc, f0 and 96 (d7 to d0) change together near mid-cycle of ck2 and check the order
* then each input toggles once a frame near ck2 rising, 40 ps before to 37.5 ps after it
* in 2.5 ps steps, to find the input window
* edges are placed from ck2 rising at 428.5 ps + n x 500 ps, and the post script measures the true offsets
vdata0 source0 0 pwl(0 0
+ 2878.5p 0 2898.5p {vdd} 3398.5p {vdd} 3418.5p 0
+ 3918.5p 0 3938.5p {vdd} 4438.5p {vdd} 4458.5p 0)
Rdata0 source0 d0 200
vdata1 source1 0 pwl(0 0
+ 668.5p 0 688.5p {vdd} 1168.5p {vdd} 1188.5p 0
+ 2168.5p 0 2188.5p {vdd} 2881p {vdd} 2901p 0
+ 3401p 0 3421p {vdd} 3921p {vdd} 3941p 0
+ 4441p 0 4461p {vdd})
Rdata1 source1 d1 200
vdata2 source2 0 pwl(0 0
+ 1168.5p 0 1188.5p {vdd} 1668.5p {vdd} 1688.5p 0
+ 2168.5p 0 2188.5p {vdd} 2883.5p {vdd} 2903.5p 0
+ 3403.5p 0 3423.5p {vdd} 3923.5p {vdd} 3943.5p 0
+ 4443.5p 0 4463.5p {vdd})
Rdata2 source2 d2 200
vdata3 source3 0 pwl(0 0
+ 668.5p 0 688.5p {vdd} 1668.5p {vdd} 1688.5p 0
+ 2886p 0 2906p {vdd} 3406p {vdd} 3426p 0
+ 3926p 0 3946p {vdd} 4446p {vdd} 4466p 0)
Rdata3 source3 d3 200
vdata4 source4 0 pwl(0 0
+ 1668.5p 0 1688.5p {vdd} 2888.5p {vdd} 2908.5p 0
+ 3408.5p 0 3428.5p {vdd} 3928.5p {vdd} 3948.5p 0
+ 4448.5p 0 4468.5p {vdd})
Rdata4 source4 d4 200
vdata5 source5 0 pwl(0 0
+ 668.5p 0 688.5p {vdd} 1168.5p {vdd} 1188.5p 0
+ 1668.5p 0 1688.5p {vdd} 2168.5p {vdd} 2188.5p 0
+ 2891p 0 2911p {vdd} 3411p {vdd} 3431p 0
+ 3931p 0 3951p {vdd} 4451p {vdd} 4471p 0)
Rdata5 source5 d5 200
vdata6 source6 0 pwl(0 0
+ 1168.5p 0 1188.5p {vdd} 2168.5p {vdd} 2188.5p 0
+ 2893.5p 0 2913.5p {vdd} 3413.5p {vdd} 3433.5p 0
+ 3933.5p 0 3953.5p {vdd} 4453.5p {vdd} 4473.5p 0)
Rdata6 source6 d6 200
vdata7 source7 0 pwl(0 0
+ 668.5p 0 688.5p {vdd} 2896p {vdd} 2916p 0
+ 3416p 0 3436p {vdd} 3936p {vdd} 3956p 0
+ 4456p 0 4476p {vdd})
Rdata7 source7 d7 200

Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst pad ck2 ck2b vdd 0 tx_lane
Xclock ck8 ck8b clockpad vdd 0 tx_clock

* pads into the far-end termination, logic load on the returned clock
Cpad pad 0 150f
Rpad pad 0 50
Cclockpad clockpad 0 150f
Rclockpad clockpad 0 50
Cck2 ck2 0 2f
Cck2b ck2b 0 2f

* a 1 ps step ceiling moved every figure by at most 0.02 ps against 0.5 ps at every corner
* starts from zero under reset, because at ss and -20 C the operating point failed even with gmin and source stepping
.tran 0.5p 5.4n 0 1p uic
.control
run
wrdata tx.txt v(ck8) v(xlane.ck4) v(ck2) v(xlane.serial) v(xclock.serial) v(pad) v(clockpad) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
