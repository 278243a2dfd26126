retime setup and hold with the slicer pair

.include ../cells/slicer.sp
.include ../cells/rx_retime.sp

* supplies and bias, one supply for the slicers and one for retiming
Vsupply vdd 0 {vdd}
Vslicers vddslicers 0 {vdd}
Vretime vddretime 0 {vdd}
Vground vss 0 0
Vbias vb 0 {0.5*vdd}

* even and odd clocks 62.5 ps apart, 12 ps edges through 50 ohm
Veven evensource 0 PULSE(0 {vdd} 100p 12p 12p 50.5p 125p)
Vodd oddsource 0 PULSE(0 {vdd} 162.5p 12p 12p 50.5p 125p)
Reven evensource cke 50
Rodd oddsource cko 50

* 16 Gb/s data through the receive coupling network, 17 mV for the first 32 bits and 200 mV for the next 32
* transitions midway between samples, the source doubled because the termination halves it
Vdata datasource 0 PWL(0.00p 0.0000 69.75p 0.0000 79.75p 0.0340 132.25p 0.0340 142.25p -0.0340 257.25p -0.0340 267.25p 0.0340 444.75p 0.0340 454.75p -0.0340 507.25p -0.0340 517.25p 0.0340 569.75p 0.0340 579.75p -0.0340 819.75p -0.0340 829.75p 0.0340 882.25p 0.0340 892.25p -0.0340 944.75p -0.0340 954.75p 0.0340 1007.25p 0.0340 1017.25p -0.0340 1069.75p -0.0340 1079.75p 0.0340 1257.25p 0.0340 1267.25p -0.0340 1319.75p -0.0340 1329.75p 0.0340 1444.75p 0.0340 1454.75p -0.0340 1632.25p -0.0340 1642.25p 0.0340 1944.75p 0.0340 1954.75p -0.0340 2069.75p -0.0340 2079.75p 0.4000 2132.25p 0.4000 2142.25p -0.4000 2257.25p -0.4000 2267.25p 0.4000 2444.75p 0.4000 2454.75p -0.4000 2507.25p -0.4000 2517.25p 0.4000 2569.75p 0.4000 2579.75p -0.4000 2819.75p -0.4000 2829.75p 0.4000 2882.25p 0.4000 2892.25p -0.4000 2944.75p -0.4000 2954.75p 0.4000 3007.25p 0.4000 3017.25p -0.4000 3069.75p -0.4000 3079.75p 0.4000 3257.25p 0.4000 3267.25p -0.4000 3319.75p -0.4000 3329.75p 0.4000 3444.75p 0.4000 3454.75p -0.4000 3632.25p -0.4000 3642.25p 0.4000 3944.75p 0.4000 3954.75p -0.4000)
Rsource datasource pad 50
Rtermination pad 0 {50*rscale}
Ccoupling pad in {200f*cscale}
Rbias in vb {40k*rscale}
Rreference vb ref 1k

Vtrim zero 0 0
Xeven in ref cke zero zero zero zero zero zero de deb vddslicers vss slicer
Xodd in ref cko zero zero zero zero zero zero do dob vddslicers vss slicer
Xretime de do cke cko qe qo ckr vddretime vss rx_retime

* spare rx_retime for the flip-flop's own capture boundary
* do steps once a cycle, 25 ps before to 25 ps after the ckr edge, 1 ps later each cycle
Vsweep sweepsource 0 PWL(0.0p 0 346.0p 0 356.0p {vdd} 472.0p {vdd} 482.0p 0 598.0p 0 608.0p {vdd} 724.0p {vdd} 734.0p 0 850.0p 0 860.0p {vdd} 976.0p {vdd} 986.0p 0 1102.0p 0 1112.0p {vdd} 1228.0p {vdd} 1238.0p 0 1354.0p 0 1364.0p {vdd} 1480.0p {vdd} 1490.0p 0 1606.0p 0 1616.0p {vdd} 1732.0p {vdd} 1742.0p 0 1858.0p 0 1868.0p {vdd} 1984.0p {vdd} 1994.0p 0 2110.0p 0 2120.0p {vdd} 2236.0p {vdd} 2246.0p 0 2362.0p 0 2372.0p {vdd} 2488.0p {vdd} 2498.0p 0 2614.0p 0 2624.0p {vdd} 2740.0p {vdd} 2750.0p 0 2866.0p 0 2876.0p {vdd} 2992.0p {vdd} 3002.0p 0 3118.0p 0 3128.0p {vdd} 3244.0p {vdd} 3254.0p 0 3370.0p 0 3380.0p {vdd} 3496.0p {vdd} 3506.0p 0 3622.0p 0 3632.0p {vdd} 3748.0p {vdd} 3758.0p 0 3874.0p 0 3884.0p {vdd} 4000.0p {vdd} 4010.0p 0 4126.0p 0 4136.0p {vdd} 4252.0p {vdd} 4262.0p 0 4378.0p 0 4388.0p {vdd} 4504.0p {vdd} 4514.0p 0 4630.0p 0 4640.0p {vdd} 4756.0p {vdd} 4766.0p 0 4882.0p 0 4892.0p {vdd} 5008.0p {vdd} 5018.0p 0 5134.0p 0 5144.0p {vdd} 5260.0p {vdd} 5270.0p 0 5386.0p 0 5396.0p {vdd} 5512.0p {vdd} 5522.0p 0 5638.0p 0 5648.0p {vdd} 5764.0p {vdd} 5774.0p 0 5890.0p 0 5900.0p {vdd} 6016.0p {vdd} 6026.0p 0 6142.0p 0 6152.0p {vdd} 6268.0p {vdd} 6278.0p 0 6394.0p 0 6404.0p {vdd} 6520.0p {vdd} 6530.0p 0 6646.0p 0 6656.0p {vdd})
Rsweep sweepsource sweepdata 1k
Xboundary zero sweepdata cke cko sweepqe sweepqo sweepckr vdd vss rx_retime
Cloadsweepqo sweepqo 0 1f
Cloadsweepckr sweepckr 0 2f

* next stage loads
Cloadqe qe 0 1f
Cloadqo qo 0 1f
Cloadckr ckr 0 2f

* the bistable latches give the operating point no unique solution, so the run starts from these states
.ic v(in)={0.5*vdd} v(ref)={0.5*vdd} v(xeven.refgate)={0.5*vdd} v(xodd.refgate)={0.5*vdd}
.ic v(de)=0 v(deb)=0.7 v(do)=0 v(dob)=0.7
.ic v(xretime.evenfirstmaster)=0 v(xretime.evensecondmaster)=0 v(xretime.oddmaster)=0
.ic v(xboundary.oddmaster)=0 v(xboundary.oddslave)=0.7
.ic v(xretime.evenfirstslave)=0.7 v(xretime.evensecondslave)=0.7 v(xretime.oddslave)=0.7
* a 1 ps step ceiling moved setup and hold slack by at most 0.12 ps against 0.5 ps at every corner
.tran 0.5p 6851p 0 1p uic

.control
run
meas tran vsup find v(vdd) at=50p
let half = 0.5*vsup
let setup_worst = 1
let hold_worst = 1
let failures = 0

* each capture as data net and clock net
let capture = 0
while capture lt 3
  if capture = 0
    let clock = v(xretime.oddclock)
    let data = v(de)
  end
  if capture = 1
    let clock = v(ckr)
    let data = v(xretime.qfirst)
  end
  if capture = 2
    let clock = v(ckr)
    let data = v(do)
  end
  let transitions = 0
  let k = 3
  while k le 30
    let kprev = k - 1
    meas tran tedge when clock=$&half rise=$&k
    meas tran tprevious when clock=$&half rise=$&kprev
    let tcross = 0
    meas tran tcross when data=$&half cross=1 td=$&tprevious
    if (tcross gt tprevious) & (tcross lt tedge)
      let transitions = transitions + 1
      let setup = tedge - tcross
      let hold = tcross - tprevious
      if setup lt setup_worst
        let setup_worst = setup
      end
      if hold lt hold_worst
        let hold_worst = hold
      end
    end
    let k = k + 1
  end
  if transitions lt 8
    let failures = failures + 1
  end
  let capture = capture + 1
end

* decisions against the bits sent, each read 60 ps after its clock crossing
compose sent_even values 1 0 1 0 0 0 1 1 1 1 1 0 0 1 1 0 1 0 1 0 0 0 1 1 1 1 1 0 0 1 1 0
compose sent_odd values 0 1 1 1 0 0 0 0 1 0 1 0 1 1 1 0 0 1 1 1 0 0 0 0 1 0 1 0 1 1 1 0
let decision_errors = 0
let n = 2
while n lt 31
  let edge = n + 1
  meas tran teven when v(cke)=$&half rise=$&edge
  meas tran todd when v(cko)=$&half rise=$&edge
  let tread_even = teven + 60e-12
  let tread_odd = todd + 60e-12
  meas tran even_decision find v(de) at=$&tread_even
  meas tran odd_decision find v(do) at=$&tread_odd
  if (even_decision gt half) ne (sent_even[n] gt 0.5)
    let decision_errors = decision_errors + 1
  end
  if (odd_decision gt half) ne (sent_odd[n] gt 0.5)
    let decision_errors = decision_errors + 1
  end
  let n = n + 1
end

* capture boundary, the latest do step still taken as new data and the earliest missed
* a flip-flop needs data before the clock crossing plus the earliest missed offset (setup)
* and held past the crossing plus the latest taken offset (hold)
let latest_taken = -1
let earliest_missed = 1
let k = 3
while k le 53
  meas tran tclock when v(sweepckr)=$&half rise=$&k
  let tstart = tclock - 40e-12
  meas tran tdata when v(sweepdata)=$&half cross=1 td=$&tstart
  let tread = tclock + 50e-12
  meas tran captured find v(sweepqo) at=$&tread
  meas tran before find v(sweepdata) at=$&tstart
  let offset = tdata - tclock
  if abs(captured - before) gt half
    if offset gt latest_taken
      let latest_taken = offset
    end
  else
    if offset lt earliest_missed
      let earliest_missed = offset
    end
  end
  let k = k + 1
end
if (latest_taken lt -30e-12) | (earliest_missed gt 30e-12)
  let failures = failures + 1
end
let flop_setup_ps = -1e12*earliest_missed
let flop_hold_ps = 1e12*latest_taken

meas tran slicer_power avg i(vslicers) from=1000p to=4000p
meas tran retime_power avg i(vretime) from=1000p to=4000p
let slicer_power_uw = -1e6*vsup*slicer_power
let retime_power_uw = -1e6*vsup*retime_power
let margin_setup_ps = 1e12*setup_worst
let margin_hold_ps = 1e12*hold_worst
let setup_slack_ps = margin_setup_ps - flop_setup_ps
let hold_slack_ps = margin_hold_ps - flop_hold_ps
if decision_errors gt 0
  echo "the slicers made $&decision_errors wrong decisions"
  let failures = failures + 1
end
if failures gt 0
  echo "a capture saw too few data transitions or a decision was wrong"
  let setup_slack_ps = -1000
  let hold_slack_ps = -1000
end
echo "setup_slack_ps = $&setup_slack_ps"
echo "hold_slack_ps = $&hold_slack_ps"
echo "decision_errors = $&decision_errors"
echo "margin_setup_ps = $&margin_setup_ps"
echo "margin_hold_ps = $&margin_hold_ps"
echo "flop_setup_ps = $&flop_setup_ps"
echo "flop_hold_ps = $&flop_hold_ps"
echo "slicer_power_uw = $&slicer_power_uw"
echo "retime_power_uw = $&retime_power_uw"
wrdata retime_waves v(cke) v(cko) v(in) v(de) v(do) v(xretime.oddclock) v(ckr) v(xretime.qfirst) v(qe) v(qo)
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc

.end
