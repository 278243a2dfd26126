slicer aperture

.include ../cells/slicer.sp

* supplies and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbias vb 0 {0.5*vdd}

* clock, 12 ps edges through 50 ohm
Vclock clocksource 0 PULSE(0 {vdd} 100p 12p 12p 50.5p 125p)
Rclock clocksource ck 50

* data through the receive coupling network, the source doubled because the termination halves it
* one 200 mV step through ref each cycle, 20 ps ramps, its crossing moved by 0.5 ps a cycle
* from 15 ps before to 15 ps after the clock crossing, rising steps first, then falling steps
* each step is undone half a cycle later so that the coupling capacitor keeps its charge
Vdata datasource 0 PWL(0.00p 0.000 313.50p -0.200 331.00p -0.200 351.00p 0.200 408.50p 0.200 428.50p -0.200 438.50p -0.200 456.50p -0.200 476.50p 0.200 533.50p 0.200 553.50p -0.200 563.50p -0.200 582.00p -0.200 602.00p 0.200 658.50p 0.200 678.50p -0.200 688.50p -0.200 707.50p -0.200 727.50p 0.200 783.50p 0.200 803.50p -0.200 813.50p -0.200 833.00p -0.200 853.00p 0.200 908.50p 0.200 928.50p -0.200 938.50p -0.200 958.50p -0.200 978.50p 0.200 1033.50p 0.200 1053.50p -0.200 1063.50p -0.200 1084.00p -0.200 1104.00p 0.200 1158.50p 0.200 1178.50p -0.200 1188.50p -0.200 1209.50p -0.200 1229.50p 0.200 1283.50p 0.200 1303.50p -0.200 1313.50p -0.200 1335.00p -0.200 1355.00p 0.200 1408.50p 0.200 1428.50p -0.200 1438.50p -0.200 1460.50p -0.200 1480.50p 0.200 1533.50p 0.200 1553.50p -0.200 1563.50p -0.200 1586.00p -0.200 1606.00p 0.200 1658.50p 0.200 1678.50p -0.200 1688.50p -0.200 1711.50p -0.200 1731.50p 0.200 1783.50p 0.200 1803.50p -0.200 1813.50p -0.200 1837.00p -0.200 1857.00p 0.200 1908.50p 0.200 1928.50p -0.200 1938.50p -0.200 1962.50p -0.200 1982.50p 0.200 2033.50p 0.200 2053.50p -0.200 2063.50p -0.200 2088.00p -0.200 2108.00p 0.200 2158.50p 0.200 2178.50p -0.200 2188.50p -0.200 2213.50p -0.200 2233.50p 0.200 2283.50p 0.200 2303.50p -0.200 2313.50p -0.200 2339.00p -0.200 2359.00p 0.200 2408.50p 0.200 2428.50p -0.200 2438.50p -0.200 2464.50p -0.200 2484.50p 0.200 2533.50p 0.200 2553.50p -0.200 2563.50p -0.200 2590.00p -0.200 2610.00p 0.200 2658.50p 0.200 2678.50p -0.200 2688.50p -0.200 2715.50p -0.200 2735.50p 0.200 2783.50p 0.200 2803.50p -0.200 2813.50p -0.200 2841.00p -0.200 2861.00p 0.200 2908.50p 0.200 2928.50p -0.200 2938.50p -0.200 2966.50p -0.200 2986.50p 0.200 3033.50p 0.200 3053.50p -0.200 3063.50p -0.200 3092.00p -0.200 3112.00p 0.200 3158.50p 0.200 3178.50p -0.200 3188.50p -0.200 3217.50p -0.200 3237.50p 0.200 3283.50p 0.200 3303.50p -0.200 3313.50p -0.200 3343.00p -0.200 3363.00p 0.200 3408.50p 0.200 3428.50p -0.200 3438.50p -0.200 3468.50p -0.200 3488.50p 0.200 3533.50p 0.200 3553.50p -0.200 3563.50p -0.200 3594.00p -0.200 3614.00p 0.200 3658.50p 0.200 3678.50p -0.200 3688.50p -0.200 3719.50p -0.200 3739.50p 0.200 3783.50p 0.200 3803.50p -0.200 3813.50p -0.200 3845.00p -0.200 3865.00p 0.200 3908.50p 0.200 3928.50p -0.200 3938.50p -0.200 3970.50p -0.200 3990.50p 0.200 4033.50p 0.200 4053.50p -0.200 4063.50p -0.200 4096.00p -0.200 4116.00p 0.200 4158.50p 0.200 4178.50p -0.200 4188.50p -0.200 4221.50p -0.200 4241.50p 0.200 4283.50p 0.200 4303.50p -0.200 4313.50p -0.200 4347.00p -0.200 4367.00p 0.200 4408.50p 0.200 4428.50p -0.200 4438.50p -0.200 4472.50p -0.200 4492.50p 0.200 4533.50p 0.200 4553.50p -0.200 4563.50p -0.200 4598.00p -0.200 4618.00p 0.200 4658.50p 0.200 4678.50p -0.200 4688.50p -0.200 4723.50p -0.200 4743.50p 0.200 4783.50p 0.200 4803.50p -0.200 4813.50p -0.200 4849.00p -0.200 4869.00p 0.200 4908.50p 0.200 4928.50p -0.200 4938.50p -0.200 4974.50p -0.200 4994.50p 0.200 5033.50p 0.200 5053.50p -0.200 5063.50p -0.200 5100.00p -0.200 5120.00p 0.200 5158.50p 0.200 5178.50p -0.200 5188.50p -0.200 5225.50p -0.200 5245.50p 0.200 5283.50p 0.200 5303.50p -0.200 5313.50p -0.200 5351.00p -0.200 5371.00p 0.200 5408.50p 0.200 5428.50p -0.200 5438.50p -0.200 5476.50p -0.200 5496.50p 0.200 5533.50p 0.200 5553.50p -0.200 5563.50p -0.200 5602.00p -0.200 5622.00p 0.200 5658.50p 0.200 5678.50p -0.200 5688.50p -0.200 5727.50p -0.200 5747.50p 0.200 5783.50p 0.200 5803.50p -0.200 5813.50p -0.200 5853.00p -0.200 5873.00p 0.200 5908.50p 0.200 5928.50p -0.200 5938.50p -0.200 5978.50p -0.200 5998.50p 0.200 6033.50p 0.200 6053.50p -0.200 6063.50p -0.200 6104.00p -0.200 6124.00p 0.200 6158.50p 0.200 6178.50p -0.200 6188.50p -0.200 6229.50p -0.200 6249.50p 0.200 6283.50p 0.200 6303.50p -0.200 6313.50p -0.200 6355.00p -0.200 6375.00p 0.200 6408.50p 0.200 6428.50p -0.200 6438.50p -0.200 6480.50p -0.200 6500.50p 0.200 6533.50p 0.200 6553.50p -0.200 6563.50p -0.200 6606.00p -0.200 6626.00p 0.200 6658.50p 0.200 6678.50p -0.200 6688.50p -0.200 6731.50p -0.200 6751.50p 0.200 6783.50p 0.200 6803.50p -0.200 6813.50p -0.200 6857.00p -0.200 6877.00p 0.200 6908.50p 0.200 6928.50p -0.200 6938.50p -0.200 6982.50p -0.200 7002.50p 0.200 7033.50p 0.200 7053.50p -0.200 7063.50p -0.200 7108.00p -0.200 7128.00p 0.200 7158.50p 0.200 7178.50p -0.200 7188.50p -0.200 7233.50p -0.200 7253.50p 0.200 7283.50p 0.200 7303.50p -0.200 7313.50p -0.200 7359.00p -0.200 7379.00p 0.200 7408.50p 0.200 7428.50p -0.200 7438.50p -0.200 7484.50p -0.200 7504.50p 0.200 7533.50p 0.200 7553.50p -0.200 7563.50p -0.200 7610.00p -0.200 7630.00p 0.200 7658.50p 0.200 7678.50p -0.200 7688.50p -0.200 7735.50p -0.200 7755.50p 0.200 7783.50p 0.200 7803.50p -0.200 7813.50p -0.200 7861.00p -0.200 7881.00p 0.200 7908.50p 0.200 7928.50p -0.200 7938.50p 0.200 7956.00p 0.200 7976.00p -0.200 8033.50p -0.200 8053.50p 0.200 8063.50p 0.200 8081.50p 0.200 8101.50p -0.200 8158.50p -0.200 8178.50p 0.200 8188.50p 0.200 8207.00p 0.200 8227.00p -0.200 8283.50p -0.200 8303.50p 0.200 8313.50p 0.200 8332.50p 0.200 8352.50p -0.200 8408.50p -0.200 8428.50p 0.200 8438.50p 0.200 8458.00p 0.200 8478.00p -0.200 8533.50p -0.200 8553.50p 0.200 8563.50p 0.200 8583.50p 0.200 8603.50p -0.200 8658.50p -0.200 8678.50p 0.200 8688.50p 0.200 8709.00p 0.200 8729.00p -0.200 8783.50p -0.200 8803.50p 0.200 8813.50p 0.200 8834.50p 0.200 8854.50p -0.200 8908.50p -0.200 8928.50p 0.200 8938.50p 0.200 8960.00p 0.200 8980.00p -0.200 9033.50p -0.200 9053.50p 0.200 9063.50p 0.200 9085.50p 0.200 9105.50p -0.200 9158.50p -0.200 9178.50p 0.200 9188.50p 0.200 9211.00p 0.200 9231.00p -0.200 9283.50p -0.200 9303.50p 0.200 9313.50p 0.200 9336.50p 0.200 9356.50p -0.200 9408.50p -0.200 9428.50p 0.200 9438.50p 0.200 9462.00p 0.200 9482.00p -0.200 9533.50p -0.200 9553.50p 0.200 9563.50p 0.200 9587.50p 0.200 9607.50p -0.200 9658.50p -0.200 9678.50p 0.200 9688.50p 0.200 9713.00p 0.200 9733.00p -0.200 9783.50p -0.200 9803.50p 0.200 9813.50p 0.200 9838.50p 0.200 9858.50p -0.200 9908.50p -0.200 9928.50p 0.200 9938.50p 0.200 9964.00p 0.200 9984.00p -0.200 10033.50p -0.200 10053.50p 0.200 10063.50p 0.200 10089.50p 0.200 10109.50p -0.200 10158.50p -0.200 10178.50p 0.200 10188.50p 0.200 10215.00p 0.200 10235.00p -0.200 10283.50p -0.200 10303.50p 0.200 10313.50p 0.200 10340.50p 0.200 10360.50p -0.200 10408.50p -0.200 10428.50p 0.200 10438.50p 0.200 10466.00p 0.200 10486.00p -0.200 10533.50p -0.200 10553.50p 0.200 10563.50p 0.200 10591.50p 0.200 10611.50p -0.200 10658.50p -0.200 10678.50p 0.200 10688.50p 0.200 10717.00p 0.200 10737.00p -0.200 10783.50p -0.200 10803.50p 0.200 10813.50p 0.200 10842.50p 0.200 10862.50p -0.200 10908.50p -0.200 10928.50p 0.200 10938.50p 0.200 10968.00p 0.200 10988.00p -0.200 11033.50p -0.200 11053.50p 0.200 11063.50p 0.200 11093.50p 0.200 11113.50p -0.200 11158.50p -0.200 11178.50p 0.200 11188.50p 0.200 11219.00p 0.200 11239.00p -0.200 11283.50p -0.200 11303.50p 0.200 11313.50p 0.200 11344.50p 0.200 11364.50p -0.200 11408.50p -0.200 11428.50p 0.200 11438.50p 0.200 11470.00p 0.200 11490.00p -0.200 11533.50p -0.200 11553.50p 0.200 11563.50p 0.200 11595.50p 0.200 11615.50p -0.200 11658.50p -0.200 11678.50p 0.200 11688.50p 0.200 11721.00p 0.200 11741.00p -0.200 11783.50p -0.200 11803.50p 0.200 11813.50p 0.200 11846.50p 0.200 11866.50p -0.200 11908.50p -0.200 11928.50p 0.200 11938.50p 0.200 11972.00p 0.200 11992.00p -0.200 12033.50p -0.200 12053.50p 0.200 12063.50p 0.200 12097.50p 0.200 12117.50p -0.200 12158.50p -0.200 12178.50p 0.200 12188.50p 0.200 12223.00p 0.200 12243.00p -0.200 12283.50p -0.200 12303.50p 0.200 12313.50p 0.200 12348.50p 0.200 12368.50p -0.200 12408.50p -0.200 12428.50p 0.200 12438.50p 0.200 12474.00p 0.200 12494.00p -0.200 12533.50p -0.200 12553.50p 0.200 12563.50p 0.200 12599.50p 0.200 12619.50p -0.200 12658.50p -0.200 12678.50p 0.200 12688.50p 0.200 12725.00p 0.200 12745.00p -0.200 12783.50p -0.200 12803.50p 0.200 12813.50p 0.200 12850.50p 0.200 12870.50p -0.200 12908.50p -0.200 12928.50p 0.200 12938.50p 0.200 12976.00p 0.200 12996.00p -0.200 13033.50p -0.200 13053.50p 0.200 13063.50p 0.200 13101.50p 0.200 13121.50p -0.200 13158.50p -0.200 13178.50p 0.200 13188.50p 0.200 13227.00p 0.200 13247.00p -0.200 13283.50p -0.200 13303.50p 0.200 13313.50p 0.200 13352.50p 0.200 13372.50p -0.200 13408.50p -0.200 13428.50p 0.200 13438.50p 0.200 13478.00p 0.200 13498.00p -0.200 13533.50p -0.200 13553.50p 0.200 13563.50p 0.200 13603.50p 0.200 13623.50p -0.200 13658.50p -0.200 13678.50p 0.200 13688.50p 0.200 13729.00p 0.200 13749.00p -0.200 13783.50p -0.200 13803.50p 0.200 13813.50p 0.200 13854.50p 0.200 13874.50p -0.200 13908.50p -0.200 13928.50p 0.200 13938.50p 0.200 13980.00p 0.200 14000.00p -0.200 14033.50p -0.200 14053.50p 0.200 14063.50p 0.200 14105.50p 0.200 14125.50p -0.200 14158.50p -0.200 14178.50p 0.200 14188.50p 0.200 14231.00p 0.200 14251.00p -0.200 14283.50p -0.200 14303.50p 0.200 14313.50p 0.200 14356.50p 0.200 14376.50p -0.200 14408.50p -0.200 14428.50p 0.200 14438.50p 0.200 14482.00p 0.200 14502.00p -0.200 14533.50p -0.200 14553.50p 0.200 14563.50p 0.200 14607.50p 0.200 14627.50p -0.200 14658.50p -0.200 14678.50p 0.200 14688.50p 0.200 14733.00p 0.200 14753.00p -0.200 14783.50p -0.200 14803.50p 0.200 14813.50p 0.200 14858.50p 0.200 14878.50p -0.200 14908.50p -0.200 14928.50p 0.200 14938.50p 0.200 14984.00p 0.200 15004.00p -0.200 15033.50p -0.200 15053.50p 0.200 15063.50p 0.200 15109.50p 0.200 15129.50p -0.200 15158.50p -0.200 15178.50p 0.200 15188.50p 0.200 15235.00p 0.200 15255.00p -0.200 15283.50p -0.200 15303.50p 0.200 15313.50p 0.200 15360.50p 0.200 15380.50p -0.200 15408.50p -0.200 15428.50p 0.200 15438.50p 0.200 15486.00p 0.200 15506.00p -0.200 15533.50p -0.200 15553.50p 0.200)
Rsource datasource pad 50
Rtermination pad 0 {50*rscale}
Ccoupling pad in {200f*cscale}
Rbias in vb {40k*rscale}
Rreference vb ref 1k

Vtrim zero 0 0
Xslicer in ref ck zero zero zero zero zero zero q qb vdd vss slicer
Cloadq q 0 1f
Cloadqb qb 0 1f

* the set-reset latch gives the operating point no unique solution, so the run starts from these states
.ic v(in)={0.5*vdd} v(ref)={0.5*vdd} v(xslicer.refgate)={0.5*vdd} v(q)=0 v(qb)={vdd}
.tran 0.5p 15656p uic

.control
run
meas tran vsup find v(vdd) at=50p
let half = 0.5*vsup
let count = 61
let aperture_rising_ps = 0
let aperture_falling_ps = 0
let failures = 0

* the sampling instant lies between the last step that was seen and the first that was missed
let direction = 0
while direction lt 2
  let cycle = 3 + direction*count
  let last = cycle + count
  let seen_offset = -1
  let missed_offset = 1
  let boundaries = 0
  let previous = 1
  while cycle lt last
    meas tran tclock when v(ck)=$&half rise=$&cycle
    let tstart = tclock - 22e-12
    meas tran tinput when v(in)=$&half cross=1 td=$&tstart
    let tread = tclock + 60e-12
    meas tran decision find v(q) at=$&tread
    let seen = decision gt half
    if direction = 1
      let seen = decision lt half
    end
    if (previous = 1) & (seen = 0)
      let boundaries = boundaries + 1
      let missed_offset = tinput - tclock
    end
    if seen = 1
      let seen_offset = tinput - tclock
      if boundaries gt 0
        let boundaries = boundaries + 1
      end
    end
    let previous = seen
    let cycle = cycle + 1
  end
  if boundaries ne 1
    let failures = failures + 1
  end
  if direction = 0
    let aperture_rising_ps = 0.5e12*(seen_offset + missed_offset)
  else
    let aperture_falling_ps = 0.5e12*(seen_offset + missed_offset)
  end
  let direction = direction + 1
end
let aperture_ps = 0.5*(aperture_rising_ps + aperture_falling_ps)
if failures gt 0
  echo "the decision did not change exactly once across a sweep"
  let aperture_ps = 1000
end
echo "aperture_ps = $&aperture_ps"
echo "aperture_rising_ps = $&aperture_rising_ps"
echo "aperture_falling_ps = $&aperture_falling_ps"
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc

.end
