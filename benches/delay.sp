delay line bench, both lines stepped through 128 codes in one transient

.include ../cells/clk_amp.sp
.include ../cells/delay_line.sp

* supplies, one per block for power
Vamp vdd_amp 0 {vdd}
Veven vdd_even 0 {vdd}
Vodd vdd_odd 0 {vdd}
Vbias vb 0 {vdd/2}

* 8 GHz forwarded clock, 150 mV pp at the pad
Vclock source 0 pulse(-0.15 0.15 0 15p 15p 47.5p 125p)
Rsource source pad {50*rscale}
Rterm pad 0 {50*rscale}
Ccouple pad in {200f*cscale}
Rbias in vb {40k*rscale}

Xamp in ck ckb vdd_amp 0 clk_amp
Cw_ck ck 0 {0.15f*cscale*clkwire}
Cw_ckb ckb 0 {0.15f*cscale*clkwire}
Xeven ck c6 c5 c4 c3 c2 c1 c0 even vdd_even 0 delay_line
Xodd ckb c6 c5 c4 c3 c2 c1 c0 odd vdd_odd 0 delay_line

* slicer clock inputs
Cslice_even even 0 {1.1f*cscale}
Cslice_odd odd 0 {1.1f*cscale}
Cw_even even 0 {0.15f*cscale*clkwire}
Cw_odd odd 0 {0.15f*cscale*clkwire}

* binary count, code n held for 375 ps from 2 ns + n x 375 ps
* each bit repeats its own pattern, and every edge ends on a code boundary
Vcode0 drive0 0 pwl(0 0 365p 0 375p {vdd} 740p {vdd} 750p 0) r=0 td=2n
Rcode0 drive0 c0 {1k*rscale}
Vcode1 drive1 0 pwl(0 0 740p 0 750p {vdd} 1490p {vdd} 1500p 0) r=0 td=2n
Rcode1 drive1 c1 {1k*rscale}
Vcode2 drive2 0 pwl(0 0 1490p 0 1500p {vdd} 2990p {vdd} 3000p 0) r=0 td=2n
Rcode2 drive2 c2 {1k*rscale}
Vcode3 drive3 0 pwl(0 0 2990p 0 3000p {vdd} 5990p {vdd} 6000p 0) r=0 td=2n
Rcode3 drive3 c3 {1k*rscale}
Vcode4 drive4 0 pwl(0 0 5990p 0 6000p {vdd} 11990p {vdd} 12000p 0) r=0 td=2n
Rcode4 drive4 c4 {1k*rscale}
Vcode5 drive5 0 pwl(0 0 11990p 0 12000p {vdd} 23990p {vdd} 24000p 0) r=0 td=2n
Rcode5 drive5 c5 {1k*rscale}
Vcode6 drive6 0 pwl(0 0 23990p 0 24000p {vdd} 47990p {vdd} 48000p 0) r=0 td=2n
Rcode6 drive6 c6 {1k*rscale}

* the self-biased amplifier holds its chain at mid-rail at dc, where the operating point fails
* ck and ckb therefore start at the rails, and the first 2 ns settle the clock path
.ic v(ck)=0 v(ckb)={vdd}
.tran 1p 50n
.control
run
wrdata delay_waves.txt v(pad) v(ck) v(ckb) v(even) v(odd) i(Vamp) i(Veven) i(Vodd)
echo "settle_ps = 2000" > delay_timing.txt
echo "hold_ps = 375" >> delay_timing.txt
echo "period_ps = 125" >> delay_timing.txt
echo "codes = 128" >> delay_timing.txt
.endc
.end
