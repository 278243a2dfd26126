slicer resolution and clock to q

.include ../cells/slicer.sp

* supplies and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbias vb 0 {0.5*vdd}

* clock, 12 ps edges through 50 ohm
Vclock clocksource 0 PULSE(0 {vdd} 100p 12p 12p 50.5p 125p)
Rclock clocksource ck 50

* data through the receive coupling network, reference through 1 kohm
* the source is doubled because the 50 ohm termination halves it
* alternating sign each cycle: 15 mV for cycles 1 to 9, 17 mV for 10 to 13, 250 mV for 14 to 17
Vdata datasource 0 PWL(0.0p 0.00000 38.5p 0.00000 48.5p 0.03015 163.5p 0.03015 173.5p -0.03015 288.5p -0.03015 298.5p 0.03015 413.5p 0.03015 423.5p -0.03015 538.5p -0.03015 548.5p 0.03015 663.5p 0.03015 673.5p -0.03015 788.5p -0.03015 798.5p 0.03015 913.5p 0.03015 923.5p -0.03015 1038.5p -0.03015 1048.5p 0.03015 1163.5p 0.03015 1173.5p -0.03417 1288.5p -0.03417 1298.5p 0.03417 1413.5p 0.03417 1423.5p -0.03417 1538.5p -0.03417 1548.5p 0.03417 1663.5p 0.03417 1673.5p -0.50250 1788.5p -0.50250 1798.5p 0.50250 1913.5p 0.50250 1923.5p -0.50250 2038.5p -0.50250 2048.5p 0.50250)
Rsource datasource pad 50
Rtermination pad 0 {50*rscale}
Ccoupling pad in {200f*cscale}
Rbias in vb {40k*rscale}
Rreference vb ref 1k

* trim at code zero
Vtrim zero 0 0

Xslicer in ref ck zero zero zero zero zero zero q qb vdd vss slicer

* next stage load
Cloadq q 0 1f
Cloadqb qb 0 1f

* the set-reset latch gives the operating point no unique solution, so the run starts from these states
.ic v(in)={0.5*vdd} v(ref)={0.5*vdd} v(xslicer.refgate)={0.5*vdd} v(q)=0 v(qb)={vdd}
.tran 0.5p 2200p uic

.control
run
meas tran vsup find v(vdd) at=50p
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup
let worst_high = 0
let worst_low = 0
let cq_min = 1
let cq_max = 0
let failures = 0
let k = 2
while k le 17
  meas tran tclock when v(ck)=$&half rise=$&k
  let tstart = tclock - 2e-12
  if k % 2 = 1
    meas tran trising when v(q)=$&high rise=1 td=$&tstart
    meas tran tfalling when v(qb)=$&low fall=1 td=$&tstart
    meas tran tmid when v(q)=$&half rise=1 td=$&tstart
  else
    meas tran trising when v(qb)=$&high rise=1 td=$&tstart
    meas tran tfalling when v(q)=$&low fall=1 td=$&tstart
    meas tran tmid when v(qb)=$&half rise=1 td=$&tstart
  end
  if (trising lt tstart) | (tfalling lt tstart) | (tmid lt tstart) | (trising gt tclock + 100e-12)
    let failures = failures + 1
  end
  let resolve = trising
  if tfalling gt trising
    let resolve = tfalling
  end
  let resolve = resolve - tclock
  let cq = tmid - tclock
  if k le 9
    if k % 2 = 1
      if resolve gt worst_high
        let worst_high = resolve
      end
    else
      if resolve gt worst_low
        let worst_low = resolve
      end
    end
  end
  if k ge 10
    if k le 13
      if cq gt cq_max
        let cq_max = cq
      end
    end
  end
  if k ge 14
    if cq lt cq_min
      let cq_min = cq
    end
  end
  let k = k + 1
end
let resolve_ps = 1e12*worst_high
if worst_low gt worst_high
  let resolve_ps = 1e12*worst_low
end
let resolve_high_ps = 1e12*worst_high
let resolve_low_ps = 1e12*worst_low
let cq_17mv_ps = 1e12*cq_max
let cq_min_ps = 1e12*cq_min
if failures gt 0
  echo "slicer failed to resolve on" $&failures "edges"
  let resolve_ps = 1000
end
echo "resolve_ps = $&resolve_ps"
echo "resolve_high_ps = $&resolve_high_ps"
echo "resolve_low_ps = $&resolve_low_ps"
echo "cq_17mv_ps = $&cq_17mv_ps"
echo "cq_min_ps = $&cq_min_ps"
wrdata slicer_waves v(ck) v(in) v(ref) v(q) v(qb) v(xslicer.xm) v(xslicer.xp) v(xslicer.refgate)
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc

.end
