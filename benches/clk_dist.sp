clock trunk bench, one side of each die's trunk with every tap loaded as in the link

.include ../cells/clk_amp.sp
.include ../cells/clk_dist.sp
.include ../lane/clock_trunk.sp
.include trunk_taps.sp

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
Xamp in rx_ck rx_ckb vdd_amp 0 clk_amp
Cw_rx_ck rx_ck 0 {0.15f*cscale*clkwire}
Cw_rx_ckb rx_ckb 0 {0.15f*cscale*clkwire}
Xrx rx_ck rx_ckb rx_t1 rx_tb1 rx_t2 rx_tb2 rx_t3 rx_tb3 rx_t4 rx_tb4 rx_t5 rx_tb5 rx_t6 rx_tb6 rx_t7 rx_tb7 rx_t8 rx_tb8 vdd_rx 0 clock_trunk_side

* first segment of the other side
Xrx_other rx_ck rx_ckb rx_other rx_otherb rx_other_t rx_other_tb vdd_load 0 clk_dist

* receive taps
Xrx_load1 rx_t1 rx_tb1 vdd_load rx_tap_load
Xrx_load2 rx_t2 rx_tb2 vdd_load rx_tap_load
Xrx_load3 rx_t3 rx_tb3 vdd_load rx_tap_load
Xrx_load4 rx_t4 rx_tb4 vdd_load rx_tap_load
Xrx_load5 rx_t5 rx_tb5 vdd_load rx_tap_load
Xrx_load6 rx_t6 rx_tb6 vdd_load rx_tap_load
Xrx_load7 rx_t7 rx_tb7 vdd_load rx_tap_load
Xrx_load8 rx_t8 rx_tb8 vdd_load rx_tap_load

* transmit die, 8 GHz complementary clock through 50 ohm standing for the PLL
Vtclock tsource 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)
Vtclockbar tsourceb 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Rtclock tsource tx_ck 50
Rtclockbar tsourceb tx_ckb 50
Cw_tx_ck tx_ck 0 {0.15f*cscale*clkwire}
Cw_tx_ckb tx_ckb 0 {0.15f*cscale*clkwire}
Xtx tx_ck tx_ckb tx_t1 tx_tb1 tx_t2 tx_tb2 tx_t3 tx_tb3 tx_t4 tx_tb4 tx_t5 tx_tb5 tx_t6 tx_tb6 tx_t7 tx_tb7 tx_t8 tx_tb8 vdd_tx 0 clock_trunk_side

* first segment of the other side, and the clock lane's last tx_mux2 at the centre
Xtx_other tx_ck tx_ckb tx_other tx_otherb tx_other_t tx_other_tb vdd_load 0 clk_dist
Ncentrep_ck vdd_load tx_ck vdd_load vdd_load pmos_lvt nfin=9
Ncentren_ck 0 tx_ck 0 0 nmos_lvt nfin=8
Ncentrep_ckb vdd_load tx_ckb vdd_load vdd_load pmos_lvt nfin=8
Ncentren_ckb 0 tx_ckb 0 0 nmos_lvt nfin=9

* transmit taps
Xtx_load1 tx_t1 tx_tb1 vdd_load tx_tap_load
Xtx_load2 tx_t2 tx_tb2 vdd_load tx_tap_load
Xtx_load3 tx_t3 tx_tb3 vdd_load tx_tap_load
Xtx_load4 tx_t4 tx_tb4 vdd_load tx_tap_load
Xtx_load5 tx_t5 tx_tb5 vdd_load tx_tap_load
Xtx_load6 tx_t6 tx_tb6 vdd_load tx_tap_load
Xtx_load7 tx_t7 tx_tb7 vdd_load tx_tap_load
Xtx_load8 tx_t8 tx_tb8 vdd_load tx_tap_load

* the self-biased amplifier holds its chain at mid-rail at dc, where the operating point fails,
* so the run starts from set levels with the coupling capacitor at its mean charge
* the receive side's duty still moved by 0.8 ps between 2 and 5 ns at slow while the amplifier's
* bias settled, and by 0.02 ps between 5.5 and 8.5 ns, so the last of 6 ns is measured
.ic v(rx_ck)=0 v(rx_ckb)={vdd} v(pad)=-0.075 v(in)={vdd/2-0.075}
.tran 1p 6n 0 1p uic

.control
run
* the last time point shows that the transient reached its end
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
let half = v(vdd_rx)[0] / 2
let period = 125e-12

* each side alike, from its trunk input to its last tap
foreach side rx tx
  meas tran {$side}_hop0 when v({$side}_ck)=$&half rise=1 td=5n
  foreach segment 1 2 3 4 5 6 7
    meas tran {$side}_hop{$segment} when v(x{$side}.k{$segment})=$&half rise=1 td=5n
  end
  meas tran {$side}_rise when v({$side}_t8)=$&half rise=1 td=5n
  meas tran {$side}_fall when v({$side}_t8)=$&half fall=1 td=5n
  meas tran {$side}_rise_b when v({$side}_tb8)=$&half rise=1 td=5n
  meas tran {$side}_fall_b when v({$side}_tb8)=$&half fall=1 td=5n
  meas tran {$side}_current avg i(V{$side}) from=5n to=6n
  * each hop is shorter than a period, so its delay folds into one period
  let delay = 0
  let previous = {$side}_hop0
  foreach segment 1 2 3 4 5 6 7
    let hop = {$side}_hop{$segment} - previous
    let delay = delay + hop - period * floor(hop / period)
    let previous = {$side}_hop{$segment}
  end
  let hop = {$side}_rise - previous
  let delay = delay + hop - period * floor(hop / period)
  let high = {$side}_fall - {$side}_rise
  let high = high - period * floor(high / period)
  let high_b = {$side}_fall_b - {$side}_rise_b
  let high_b = high_b - period * floor(high_b / period)
  let gap = abs(high - period / 2)
  let gap_b = abs(high_b - period / 2)
  let {$side}_duty_error_ps = 0.5e12 * (gap + gap_b + abs(gap - gap_b))
  * each skew is folded into half a period around zero, so either order of edges reads correctly
  let skew_rise = {$side}_fall_b - {$side}_rise
  let skew_rise = skew_rise - period * floor(skew_rise / period + 0.5)
  let skew_fall = {$side}_rise_b - {$side}_fall
  let skew_fall = skew_fall - period * floor(skew_fall / period + 0.5)
  let {$side}_skew_ps = 0.5e12 * (abs(skew_rise) + abs(skew_fall) + abs(abs(skew_rise) - abs(skew_fall)))
  let {$side}_delay_ps = 1e12 * delay
  let power_{$side}_mw = -1000 * {$side}_current * v(vdd_{$side})[0]
end

* worse side
let duty_error_ps = 0.5 * (rx_duty_error_ps + tx_duty_error_ps + abs(rx_duty_error_ps - tx_duty_error_ps))
let skew_ps = 0.5 * (rx_skew_ps + tx_skew_ps + abs(rx_skew_ps - tx_skew_ps))
print duty_error_ps skew_ps rx_duty_error_ps tx_duty_error_ps rx_skew_ps tx_skew_ps
print power_rx_mw power_tx_mw rx_delay_ps tx_delay_ps
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
