clock receiver amplifier bench, 150 mV pp at the pad

.include ../cells/clk_amp.sp

Vamp vdd_amp 0 {vdd}
Vload vdd_load 0 {vdd}
Vbias vb 0 {vdd/2}

* 8 GHz forwarded clock, 150 mV pp at the pad
Vclock source 0 pulse(-0.15 0.15 0 15p 15p 47.5p 125p)
Rsource source pad {50*rscale}
Rterm pad 0 {50*rscale}
Ccouple pad in {200f*cscale}
Rbias in vb {40k*rscale}

Xamp in ck ckb vdd_amp 0 clk_amp

* first stage of each delay line
Nevenp even_first ck vdd_load vdd_load pmos_lvt nfin=8
Nevenn even_first ck 0 0 nmos_lvt nfin=8
Noddp odd_first ckb vdd_load vdd_load pmos_lvt nfin=8
Noddn odd_first ckb 0 0 nmos_lvt nfin=8
Cw_ck ck 0 {0.15f*cscale*clkwire}
Cw_ckb ckb 0 {0.15f*cscale*clkwire}
Ceven even_first 0 {2f*cscale}
Codd odd_first 0 {2f*cscale}

.tran 0.5p 4n

.control
run
let half = v(vdd_amp)[0] / 2
meas tran ck_high max v(ck) from=3n to=4n
meas tran ck_low min v(ck) from=3n to=4n
meas tran ckb_high max v(ckb) from=3n to=4n
meas tran ckb_low min v(ckb) from=3n to=4n
meas tran in_high max v(in) from=3n to=4n
meas tran in_low min v(in) from=3n to=4n
meas tran pad_rise when v(pad)=0 rise=1 td=3n
meas tran ck_rise when v(ck)=$&half rise=1 td=3n
meas tran ck_fall when v(ck)=$&half fall=1 td=3n
meas tran ckb_rise when v(ckb)=$&half rise=1 td=3n
meas tran ckb_fall when v(ckb)=$&half fall=1 td=3n
meas tran amp_current avg i(Vamp) from=3n to=4n
let swing_ck = ck_high - ck_low
let swing_ckb = ckb_high - ckb_low
let swing_min_mv = 500 * (swing_ck + swing_ckb - abs(swing_ck - swing_ckb))
let in_pp_mv = 1000 * (in_high - in_low)
* each skew is folded into half a period around zero, so either order of edges reads correctly
let skew_rise = ckb_fall - ck_rise
let skew_rise = skew_rise - 125e-12 * floor(skew_rise / 125e-12 + 0.5)
let skew_fall = ckb_rise - ck_fall
let skew_fall = skew_fall - 125e-12 * floor(skew_fall / 125e-12 + 0.5)
let skew_ps = 0.5e12 * (abs(skew_rise) + abs(skew_fall) + abs(abs(skew_rise) - abs(skew_fall)))
let delay = ck_rise - pad_rise
let delay_ps = 1e12 * (delay - 125e-12 * floor(delay / 125e-12))
let power_mw = -1000 * amp_current * v(vdd_amp)[0]
print swing_min_mv skew_ps power_mw in_pp_mv delay_ps
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
