clock trunk bench, one side of each die's trunk with every tap loaded as in the link

.include ../cells/clk_amp.sp
.include ../cells/clk_dist.sp
.include ../lane/clock_trunk.sp

* supplies, one per trunk side for power
Vrx vdd_rx 0 {vdd}
Vtx vdd_tx 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vload vdd_load 0 {vdd}
Vbias vb 0 {vdd/2}

* receive die, 8 GHz forwarded clock at 150 mV pp through the coupling network
Vclock source 0 pulse(-0.15 0.15 0 15p 15p 47.5p 125p)
Rsource source pad {50*rscale}
Rterm pad 0 {50*rscale}
Ccouple pad in {200f*cscale}
Rbias in vb {40k*rscale}
Xamp in rck rckb vdd_amp 0 clk_amp
Cw_rck rck 0 {0.15f*cscale*clkwire}
Cw_rckb rckb 0 {0.15f*cscale*clkwire}
Xrx rck rckb rt1 rtb1 rt2 rtb2 rt3 rtb3 rt4 rtb4 rt5 rtb5 rt6 rtb6 rt7 rtb7 rt8 rtb8 vdd_rx 0 clock_trunk_side

* first segment of the other side
Xrx_other rck rckb rother rotherb rother_t rother_tb vdd_load 0 clk_dist

* receive taps, the first stage of the even line on tk and of the odd line on tkb
* the stage outputs carry the line's first node at a middle code
Nreven1p reven1 rt1 vdd_load vdd_load pmos_lvt nfin=5
Nreven1n reven1 rt1 0 0 nmos_lvt nfin=5
Nrodd1p rodd1 rtb1 vdd_load vdd_load pmos_lvt nfin=5
Nrodd1n rodd1 rtb1 0 0 nmos_lvt nfin=5
Cw_rt1 rt1 0 {0.15f*cscale*clkwire}
Cw_rtb1 rtb1 0 {0.15f*cscale*clkwire}
Creven1 reven1 0 {3f*cscale}
Crodd1 rodd1 0 {3f*cscale}
Nreven2p reven2 rt2 vdd_load vdd_load pmos_lvt nfin=5
Nreven2n reven2 rt2 0 0 nmos_lvt nfin=5
Nrodd2p rodd2 rtb2 vdd_load vdd_load pmos_lvt nfin=5
Nrodd2n rodd2 rtb2 0 0 nmos_lvt nfin=5
Cw_rt2 rt2 0 {0.15f*cscale*clkwire}
Cw_rtb2 rtb2 0 {0.15f*cscale*clkwire}
Creven2 reven2 0 {3f*cscale}
Crodd2 rodd2 0 {3f*cscale}
Nreven3p reven3 rt3 vdd_load vdd_load pmos_lvt nfin=5
Nreven3n reven3 rt3 0 0 nmos_lvt nfin=5
Nrodd3p rodd3 rtb3 vdd_load vdd_load pmos_lvt nfin=5
Nrodd3n rodd3 rtb3 0 0 nmos_lvt nfin=5
Cw_rt3 rt3 0 {0.15f*cscale*clkwire}
Cw_rtb3 rtb3 0 {0.15f*cscale*clkwire}
Creven3 reven3 0 {3f*cscale}
Crodd3 rodd3 0 {3f*cscale}
Nreven4p reven4 rt4 vdd_load vdd_load pmos_lvt nfin=5
Nreven4n reven4 rt4 0 0 nmos_lvt nfin=5
Nrodd4p rodd4 rtb4 vdd_load vdd_load pmos_lvt nfin=5
Nrodd4n rodd4 rtb4 0 0 nmos_lvt nfin=5
Cw_rt4 rt4 0 {0.15f*cscale*clkwire}
Cw_rtb4 rtb4 0 {0.15f*cscale*clkwire}
Creven4 reven4 0 {3f*cscale}
Crodd4 rodd4 0 {3f*cscale}
Nreven5p reven5 rt5 vdd_load vdd_load pmos_lvt nfin=5
Nreven5n reven5 rt5 0 0 nmos_lvt nfin=5
Nrodd5p rodd5 rtb5 vdd_load vdd_load pmos_lvt nfin=5
Nrodd5n rodd5 rtb5 0 0 nmos_lvt nfin=5
Cw_rt5 rt5 0 {0.15f*cscale*clkwire}
Cw_rtb5 rtb5 0 {0.15f*cscale*clkwire}
Creven5 reven5 0 {3f*cscale}
Crodd5 rodd5 0 {3f*cscale}
Nreven6p reven6 rt6 vdd_load vdd_load pmos_lvt nfin=5
Nreven6n reven6 rt6 0 0 nmos_lvt nfin=5
Nrodd6p rodd6 rtb6 vdd_load vdd_load pmos_lvt nfin=5
Nrodd6n rodd6 rtb6 0 0 nmos_lvt nfin=5
Cw_rt6 rt6 0 {0.15f*cscale*clkwire}
Cw_rtb6 rtb6 0 {0.15f*cscale*clkwire}
Creven6 reven6 0 {3f*cscale}
Crodd6 rodd6 0 {3f*cscale}
Nreven7p reven7 rt7 vdd_load vdd_load pmos_lvt nfin=5
Nreven7n reven7 rt7 0 0 nmos_lvt nfin=5
Nrodd7p rodd7 rtb7 vdd_load vdd_load pmos_lvt nfin=5
Nrodd7n rodd7 rtb7 0 0 nmos_lvt nfin=5
Cw_rt7 rt7 0 {0.15f*cscale*clkwire}
Cw_rtb7 rtb7 0 {0.15f*cscale*clkwire}
Creven7 reven7 0 {3f*cscale}
Crodd7 rodd7 0 {3f*cscale}
Nreven8p reven8 rt8 vdd_load vdd_load pmos_lvt nfin=5
Nreven8n reven8 rt8 0 0 nmos_lvt nfin=5
Nrodd8p rodd8 rtb8 vdd_load vdd_load pmos_lvt nfin=5
Nrodd8n rodd8 rtb8 0 0 nmos_lvt nfin=5
Cw_rt8 rt8 0 {0.15f*cscale*clkwire}
Cw_rtb8 rtb8 0 {0.15f*cscale*clkwire}
Creven8 reven8 0 {3f*cscale}
Crodd8 rodd8 0 {3f*cscale}

* transmit die, 8 GHz complementary clock through 50 ohm standing for the PLL
Vtclock tsource 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)
Vtclockbar tsourceb 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Rtclock tsource tck 50
Rtclockbar tsourceb tckb 50
Cw_tck tck 0 {0.15f*cscale*clkwire}
Cw_tckb tckb 0 {0.15f*cscale*clkwire}
Xtx tck tckb tt1 ttb1 tt2 ttb2 tt3 ttb3 tt4 ttb4 tt5 ttb5 tt6 ttb6 tt7 ttb7 tt8 ttb8 vdd_tx 0 clock_trunk_side

* first segment of the other side, and the clock lane's last tx_mux2 at the centre
Xtx_other tck tckb tother totherb tother_t tother_tb vdd_load 0 clk_dist
Ncentrep_ck vdd_load tck vdd_load vdd_load pmos_lvt nfin=9
Ncentren_ck 0 tck 0 0 nmos_lvt nfin=8
Ncentrep_ckb vdd_load tckb vdd_load vdd_load pmos_lvt nfin=8
Ncentren_ckb 0 tckb 0 0 nmos_lvt nfin=9

* transmit taps, the clock gates of the lane's first tx_div2 and last tx_mux2
* they are lumped by polarity with source and drain on their rail, which draws a little more
* charge than the cells themselves and simulates about eight times faster
* ck: 4 p and 19 n fins in tx_div2, 9 p and 8 n in tx_mux2
* ckb: 25 p and 4 n fins in tx_div2, 8 p and 9 n in tx_mux2
Nttap1p vdd_load tt1 vdd_load vdd_load pmos_lvt nfin=13
Nttap1n 0 tt1 0 0 nmos_lvt nfin=27
Nttapb1p vdd_load ttb1 vdd_load vdd_load pmos_lvt nfin=33
Nttapb1n 0 ttb1 0 0 nmos_lvt nfin=13
Cw_tt1 tt1 0 {0.15f*cscale*clkwire}
Cw_ttb1 ttb1 0 {0.15f*cscale*clkwire}
Nttap2p vdd_load tt2 vdd_load vdd_load pmos_lvt nfin=13
Nttap2n 0 tt2 0 0 nmos_lvt nfin=27
Nttapb2p vdd_load ttb2 vdd_load vdd_load pmos_lvt nfin=33
Nttapb2n 0 ttb2 0 0 nmos_lvt nfin=13
Cw_tt2 tt2 0 {0.15f*cscale*clkwire}
Cw_ttb2 ttb2 0 {0.15f*cscale*clkwire}
Nttap3p vdd_load tt3 vdd_load vdd_load pmos_lvt nfin=13
Nttap3n 0 tt3 0 0 nmos_lvt nfin=27
Nttapb3p vdd_load ttb3 vdd_load vdd_load pmos_lvt nfin=33
Nttapb3n 0 ttb3 0 0 nmos_lvt nfin=13
Cw_tt3 tt3 0 {0.15f*cscale*clkwire}
Cw_ttb3 ttb3 0 {0.15f*cscale*clkwire}
Nttap4p vdd_load tt4 vdd_load vdd_load pmos_lvt nfin=13
Nttap4n 0 tt4 0 0 nmos_lvt nfin=27
Nttapb4p vdd_load ttb4 vdd_load vdd_load pmos_lvt nfin=33
Nttapb4n 0 ttb4 0 0 nmos_lvt nfin=13
Cw_tt4 tt4 0 {0.15f*cscale*clkwire}
Cw_ttb4 ttb4 0 {0.15f*cscale*clkwire}
Nttap5p vdd_load tt5 vdd_load vdd_load pmos_lvt nfin=13
Nttap5n 0 tt5 0 0 nmos_lvt nfin=27
Nttapb5p vdd_load ttb5 vdd_load vdd_load pmos_lvt nfin=33
Nttapb5n 0 ttb5 0 0 nmos_lvt nfin=13
Cw_tt5 tt5 0 {0.15f*cscale*clkwire}
Cw_ttb5 ttb5 0 {0.15f*cscale*clkwire}
Nttap6p vdd_load tt6 vdd_load vdd_load pmos_lvt nfin=13
Nttap6n 0 tt6 0 0 nmos_lvt nfin=27
Nttapb6p vdd_load ttb6 vdd_load vdd_load pmos_lvt nfin=33
Nttapb6n 0 ttb6 0 0 nmos_lvt nfin=13
Cw_tt6 tt6 0 {0.15f*cscale*clkwire}
Cw_ttb6 ttb6 0 {0.15f*cscale*clkwire}
Nttap7p vdd_load tt7 vdd_load vdd_load pmos_lvt nfin=13
Nttap7n 0 tt7 0 0 nmos_lvt nfin=27
Nttapb7p vdd_load ttb7 vdd_load vdd_load pmos_lvt nfin=33
Nttapb7n 0 ttb7 0 0 nmos_lvt nfin=13
Cw_tt7 tt7 0 {0.15f*cscale*clkwire}
Cw_ttb7 ttb7 0 {0.15f*cscale*clkwire}
Nttap8p vdd_load tt8 vdd_load vdd_load pmos_lvt nfin=13
Nttap8n 0 tt8 0 0 nmos_lvt nfin=27
Nttapb8p vdd_load ttb8 vdd_load vdd_load pmos_lvt nfin=33
Nttapb8n 0 ttb8 0 0 nmos_lvt nfin=13
Cw_tt8 tt8 0 {0.15f*cscale*clkwire}
Cw_ttb8 ttb8 0 {0.15f*cscale*clkwire}

* the self-biased amplifier holds its chain at mid-rail at dc, where the operating point fails,
* so the run starts from set levels with the coupling capacitor at its mean charge
* the receive side's duty still moved by 0.8 ps between 2 and 5 ns at slow while the amplifier's
* bias settled, and by 0.02 ps between 5.5 and 8.5 ns, so the last of 6 ns is measured
.ic v(rck)=0 v(rckb)={vdd} v(pad)=-0.075 v(in)={vdd/2-0.075}
.tran 1p 6n 0 1p uic

.control
run
* the last time point shows that the transient reached its end
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
let half = v(vdd_rx)[0] / 2
let period = 125e-12

* receive side
meas tran rx_hop0 when v(rck)=$&half rise=1 td=5n
meas tran rx_hop1 when v(xrx.k1)=$&half rise=1 td=5n
meas tran rx_hop2 when v(xrx.k2)=$&half rise=1 td=5n
meas tran rx_hop3 when v(xrx.k3)=$&half rise=1 td=5n
meas tran rx_hop4 when v(xrx.k4)=$&half rise=1 td=5n
meas tran rx_hop5 when v(xrx.k5)=$&half rise=1 td=5n
meas tran rx_hop6 when v(xrx.k6)=$&half rise=1 td=5n
meas tran rx_hop7 when v(xrx.k7)=$&half rise=1 td=5n
meas tran rx_rise when v(rt8)=$&half rise=1 td=5n
meas tran rx_fall when v(rt8)=$&half fall=1 td=5n
meas tran rx_rise_b when v(rtb8)=$&half rise=1 td=5n
meas tran rx_fall_b when v(rtb8)=$&half fall=1 td=5n
meas tran rx_current avg i(Vrx) from=5n to=6n
* each hop is shorter than a period, so its delay folds into one period
let rx_delay = 0
let hop = rx_hop1 - rx_hop0
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop2 - rx_hop1
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop3 - rx_hop2
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop4 - rx_hop3
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop5 - rx_hop4
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop6 - rx_hop5
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_hop7 - rx_hop6
let rx_delay = rx_delay + hop - period * floor(hop / period)
let hop = rx_rise - rx_hop7
let rx_delay = rx_delay + hop - period * floor(hop / period)
let high = rx_fall - rx_rise
let high = high - period * floor(high / period)
let high_b = rx_fall_b - rx_rise_b
let high_b = high_b - period * floor(high_b / period)
let gap = abs(high - period / 2)
let gap_b = abs(high_b - period / 2)
let rx_duty_error_ps = 0.5e12 * (gap + gap_b + abs(gap - gap_b))
* each skew is folded into half a period around zero, so either order of edges reads correctly
let skew_rise = rx_fall_b - rx_rise
let skew_rise = skew_rise - period * floor(skew_rise / period + 0.5)
let skew_fall = rx_rise_b - rx_fall
let skew_fall = skew_fall - period * floor(skew_fall / period + 0.5)
let rx_skew_ps = 0.5e12 * (abs(skew_rise) + abs(skew_fall) + abs(abs(skew_rise) - abs(skew_fall)))
let rx_delay_ps = 1e12 * rx_delay
let power_rx_mw = -1000 * rx_current * v(vdd_rx)[0]

* transmit side
meas tran tx_hop0 when v(tck)=$&half rise=1 td=5n
meas tran tx_hop1 when v(xtx.k1)=$&half rise=1 td=5n
meas tran tx_hop2 when v(xtx.k2)=$&half rise=1 td=5n
meas tran tx_hop3 when v(xtx.k3)=$&half rise=1 td=5n
meas tran tx_hop4 when v(xtx.k4)=$&half rise=1 td=5n
meas tran tx_hop5 when v(xtx.k5)=$&half rise=1 td=5n
meas tran tx_hop6 when v(xtx.k6)=$&half rise=1 td=5n
meas tran tx_hop7 when v(xtx.k7)=$&half rise=1 td=5n
meas tran tx_rise when v(tt8)=$&half rise=1 td=5n
meas tran tx_fall when v(tt8)=$&half fall=1 td=5n
meas tran tx_rise_b when v(ttb8)=$&half rise=1 td=5n
meas tran tx_fall_b when v(ttb8)=$&half fall=1 td=5n
meas tran tx_current avg i(Vtx) from=5n to=6n
* each hop is shorter than a period, so its delay folds into one period
let tx_delay = 0
let hop = tx_hop1 - tx_hop0
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop2 - tx_hop1
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop3 - tx_hop2
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop4 - tx_hop3
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop5 - tx_hop4
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop6 - tx_hop5
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_hop7 - tx_hop6
let tx_delay = tx_delay + hop - period * floor(hop / period)
let hop = tx_rise - tx_hop7
let tx_delay = tx_delay + hop - period * floor(hop / period)
let high = tx_fall - tx_rise
let high = high - period * floor(high / period)
let high_b = tx_fall_b - tx_rise_b
let high_b = high_b - period * floor(high_b / period)
let gap = abs(high - period / 2)
let gap_b = abs(high_b - period / 2)
let tx_duty_error_ps = 0.5e12 * (gap + gap_b + abs(gap - gap_b))
* each skew is folded into half a period around zero, so either order of edges reads correctly
let skew_rise = tx_fall_b - tx_rise
let skew_rise = skew_rise - period * floor(skew_rise / period + 0.5)
let skew_fall = tx_rise_b - tx_fall
let skew_fall = skew_fall - period * floor(skew_fall / period + 0.5)
let tx_skew_ps = 0.5e12 * (abs(skew_rise) + abs(skew_fall) + abs(abs(skew_rise) - abs(skew_fall)))
let tx_delay_ps = 1e12 * tx_delay
let power_tx_mw = -1000 * tx_current * v(vdd_tx)[0]

* worse side
let duty_error_ps = 0.5 * (rx_duty_error_ps + tx_duty_error_ps + abs(rx_duty_error_ps - tx_duty_error_ps))
let skew_ps = 0.5 * (rx_skew_ps + tx_skew_ps + abs(rx_skew_ps - tx_skew_ps))
print duty_error_ps skew_ps rx_duty_error_ps tx_duty_error_ps rx_skew_ps tx_skew_ps
print power_rx_mw power_tx_mw rx_delay_ps tx_delay_ps
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
