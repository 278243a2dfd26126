delay line carry bench, both lines through the codes on each side of the carries of bits 4 to 6

.include ../cells/clk_amp.sp
.include ../cells/delay_line.sp

* supplies, one per block for power
Vamp vdd_amp 0 {vdd}
Veven vdd_even 0 {vdd}
Vodd vdd_odd 0 {vdd}
Vbias vb 0 {vdd/2}

* 8 GHz forwarded clock, 150 mV pp at the pad
* the marker source cancels the pulse at 1 ns, and the gap it leaves places the insertion in its period
Vclock source marker pulse(-0.15 0.15 0 15p 15p 47.5p 125p)
Vmarker marker 0 pulse(0 -0.3 1000p 15p 15p 47.5p 100n)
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

* codes 15 16 31 32 47 48 63 64 79 80 95 96 111 112, each held 687.5 ps from 4.5 ns
* bits 0 to 3 are high on the first code of each pair, bits 4 to 6 count the pairs
* every edge ends on a code boundary, and the run settles at code 15
Vlow drivelow 0 pwl(0 {vdd} 677.5p {vdd} 687.5p 0 1365p 0 1375p {vdd}) r=0 td=4.5n
Rcode0 drivelow c0 {1k*rscale}
Rcode1 drivelow c1 {1k*rscale}
Rcode2 drivelow c2 {1k*rscale}
Rcode3 drivelow c3 {1k*rscale}
Vcode4 drive4 0 pwl(0 0 677.5p 0 687.5p {vdd} 2052.5p {vdd} 2062.5p 0 2750p 0) r=0 td=4.5n
Rcode4 drive4 c4 {1k*rscale}
Vcode5 drive5 0 pwl(0 0 2052.5p 0 2062.5p {vdd} 4802.5p {vdd} 4812.5p 0 5500p 0) r=0 td=4.5n
Rcode5 drive5 c5 {1k*rscale}
Vcode6 drive6 0 pwl(0 0 4802.5p 0 4812.5p {vdd}) td=4.5n
Rcode6 drive6 c6 {1k*rscale}

* the self-biased amplifier holds its chain at mid-rail at dc, where the operating point fails
* the run therefore starts from these levels, the coupling capacitor at its mean charge,
* and the first 4.5 ns settle the clock path
* the first hold starts 3.5 ns after the marker, because the missing pulse moves the bias of the
* lines' duty restore, which recovers with about 0.8 ns at slow
* the step ceiling stays at 2 ps: 3 ps moved single steps of the delay bench by up to 0.27 ps,
* too much for steps that are judged against zero
.ic v(ck)=0 v(ckb)={vdd} v(pad)=-0.075 v(in)={vdd/2-0.075}
.tran 1p 14.2n 0 2p uic
.control
run
wrdata delay_waves.txt v(pad) v(ck) v(ckb) v(even) v(odd) i(Vamp) i(Veven) i(Vodd)
echo "settle_ps = 4500" > delay_timing.txt
echo "hold_ps = 687.5" >> delay_timing.txt
echo "period_ps = 125" >> delay_timing.txt
echo "codes = 14" >> delay_timing.txt
echo "marker_ps = 1000" >> delay_timing.txt
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
