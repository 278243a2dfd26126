delay line bench, both lines stepped through 128 codes in one transient

.include ../cells/clk_amp.sp
.include ../cells/clk_dist.sp
.include ../cells/delay_line.sp

* supplies, one per block for power
Vamp vdd_amp 0 {vdd}
Vdist vdd_dist 0 {vdd}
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

* first trunk segment, its tap on the lines
Xdist ck ckb nk nkb tk tkb vdd_dist 0 clk_dist
Cw_tk tk 0 {0.15f*cscale*clkwire}
Cw_tkb tkb 0 {0.15f*cscale*clkwire}
Xeven tk c6 c5 c4 c3 c2 c1 c0 even vdd_even 0 delay_line
Xodd tkb c6 c5 c4 c3 c2 c1 c0 odd vdd_odd 0 delay_line

* next segment on the trunk wire, and the other side's first segment on clk_amp
Xnext nk nkb next nextb next_t next_tb vdd_dist 0 clk_dist
Xother ck ckb other otherb other_t other_tb vdd_dist 0 clk_dist

* slicer clock inputs
Cslice_even even 0 {1.1f*cscale}
Cslice_odd odd 0 {1.1f*cscale}
Cw_even even 0 {0.15f*cscale*clkwire}
Cw_odd odd 0 {0.15f*cscale*clkwire}

* binary count, code n held for 687.5 ps from 4.5 ns + n x 687.5 ps
* the longest delay at slow with doubled wires is near 500 ps, and the measured edge
* must enter the line after its code has settled
* each bit repeats its own pattern, and every edge ends on a code boundary
Vcode0 drive0 0 pwl(0 0 677.5p 0 687.5p {vdd} 1365p {vdd} 1375p 0) r=0 td=4.5n
Rcode0 drive0 c0 {1k*rscale}
Vcode1 drive1 0 pwl(0 0 1365p 0 1375p {vdd} 2740p {vdd} 2750p 0) r=0 td=4.5n
Rcode1 drive1 c1 {1k*rscale}
Vcode2 drive2 0 pwl(0 0 2740p 0 2750p {vdd} 5490p {vdd} 5500p 0) r=0 td=4.5n
Rcode2 drive2 c2 {1k*rscale}
Vcode3 drive3 0 pwl(0 0 5490p 0 5500p {vdd} 10990p {vdd} 11000p 0) r=0 td=4.5n
Rcode3 drive3 c3 {1k*rscale}
Vcode4 drive4 0 pwl(0 0 10990p 0 11000p {vdd} 21990p {vdd} 22000p 0) r=0 td=4.5n
Rcode4 drive4 c4 {1k*rscale}
Vcode5 drive5 0 pwl(0 0 21990p 0 22000p {vdd} 43990p {vdd} 44000p 0) r=0 td=4.5n
Rcode5 drive5 c5 {1k*rscale}
Vcode6 drive6 0 pwl(0 0 43990p 0 44000p {vdd} 87990p {vdd} 88000p 0) r=0 td=4.5n
Rcode6 drive6 c6 {1k*rscale}

* the self-biased amplifier holds its chain at mid-rail at dc, where the operating point fails
* the run therefore starts from these levels, the coupling capacitor at its mean charge,
* and the first 4.5 ns settle the clock path
* code 0 is read 4.1 ns after the marker, five time constants of the lines' duty restore at slow,
* because the missing pulse moves the restore's bias, and code 0 read 1.7 ns after it was over 1 ps off
* step ceiling 3 ps, and 2 ps at fast (0.735 V), where with the trunk segments in place a
* 3 ps ceiling lost the time step within the first nanosecond
.param ceiling={vdd > 0.72 ? 2p : 3p}
.ic v(ck)=0 v(ckb)={vdd} v(pad)=-0.075 v(in)={vdd/2-0.075}
.tran 1p 92.5n 0 {ceiling} uic
.control
run
wrdata delay_waves.txt v(pad) v(tk) v(tkb) v(even) v(odd) i(Vamp) i(Veven) i(Vodd)
echo "settle_ps = 4500" > delay_timing.txt
echo "hold_ps = 687.5" >> delay_timing.txt
echo "period_ps = 125" >> delay_timing.txt
echo "codes = 128" >> delay_timing.txt
echo "marker_ps = 1000" >> delay_timing.txt
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
