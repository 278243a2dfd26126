slicer offset trim range and step

.include ../cells/slicer.sp

* supplies and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbias vb 0 {0.5*vdd}

* clock, 12 ps edges through 50 ohm
Vclock clocksource 0 PULSE(0 {vdd} 100p 12p 12p 50.5p 125p)
Rclock clocksource ck 50

* trim code as a voltage from -31 to 31, decoded to sign and magnitude levels
Vcode code 0 DC 0 PWL(0.0p 0 10038.5p 0 10048.5p 1 15413.5p 1 15423.5p -1 21288.5p -1 21298.5p -15 32413.5p -15 32423.5p -16 37788.5p -16 37798.5p -31 49288.5p -31 49298.5p 15 74413.5p 15 74423.5p 16 79788.5p 16 79798.5p 31)
Bsign t5source 0 V = {vdd}*(v(code) > 0.5 ? 1 : 0)
Bbit4 t4source 0 V = {vdd}*(floor(abs(v(code))/16 + 1e-3) - 2*floor(abs(v(code))/32 + 1e-3))
Bbit3 t3source 0 V = {vdd}*(floor(abs(v(code))/8 + 1e-3) - 2*floor(abs(v(code))/16 + 1e-3))
Bbit2 t2source 0 V = {vdd}*(floor(abs(v(code))/4 + 1e-3) - 2*floor(abs(v(code))/8 + 1e-3))
Bbit1 t1source 0 V = {vdd}*(floor(abs(v(code))/2 + 1e-3) - 2*floor(abs(v(code))/4 + 1e-3))
Bbit0 t0source 0 V = {vdd}*(floor(abs(v(code)) + 1e-3) - 2*floor(abs(v(code))/2 + 1e-3))
Rsign t5source t5 1k
Rbit4 t4source t4 1k
Rbit3 t3source t3 1k
Rbit2 t2source t2 1k
Rbit1 t1source t1 1k
Rbit0 t0source t0 1k

* trip-point servo, held off until the first edge so that the operating point has no loop
* every cycle the decision steps the input by 1 mV towards the trip point, which it then dithers about
* the input keeps the coupling capacitor, which absorbs the kickback as it does in the lane
Cservo trip 0 1p
Rservoleak trip 0 1g
Bservo trip 0 I = {1e-3*1p/125p/vdd}*(v(q)-v(qb))*(time > 90p ? 1 : 0)
Eservo insource vb trip 0 1
Rinput insource in {1k*rscale}
Cinput in 0 {200f*cscale}
Rreference vb ref {1k*rscale}

Xslicer in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss slicer

* the set-reset latch gives the operating point no unique solution, so it is steered to one state
* and the transient starts from these states
.nodeset v(q)=0 v(qb)={vdd} v(xslicer.xm)={vdd} v(xslicer.xp)={vdd} v(xslicer.xmb)=0 v(xslicer.xpb)=0
.nodeset v(xslicer.p)={vdd} v(xslicer.n)={vdd} v(xslicer.tail)={0.5*vdd} v(xslicer.refgate)={0.5*vdd}
.ic v(in)={0.5*vdd} v(ref)={0.5*vdd} v(xslicer.refgate)={0.5*vdd} v(q)=0 v(qb)={vdd} v(trip)=0
Cloadq q 0 1f
Cloadqb qb 0 1f

.control

* shift of the reference gate at every code, one operating point each, clock low
* shell variables carry the results because each operating point opens a new plot
set dc_step = 0
set dc_reversals = 0
set previous = 0
set code = -31
while $code le 31
  alter vcode dc = $code
  op
  let shift = 1e3*(v(xslicer.refgate) - v(ref))
  if $code = -31
    set dc_lowest = "$&shift"
  end
  if $code = 0
    set dc_middle = "$&shift"
  end
  if $code = 31
    set dc_highest = "$&shift"
  end
  if $code gt -31
    let step = shift - $previous
    if step gt $dc_step
      set dc_step = "$&step"
    end
    if step le 0
      let reversals = $dc_reversals + 1
      set dc_reversals = "$&reversals"
    end
  end
  set previous = "$&shift"
  let next = $code + 1
  set code = "$&next"
end
let up = $dc_highest - $dc_middle
let down = $dc_middle - $dc_lowest
set dc_up = "$&up"
set dc_down = "$&down"

* trip points at the ends, around the major carry and next to zero
* a 2 ps step ceiling moved the range by at most 0.16 mV and the largest step by 0.08 mV against
* 0.5 ps at every corner, with half the run time
tran 0.5p 91356p 0 2p uic
compose from_times values 8.0435e-09 1.3419e-08 1.9294e-08 3.0419e-08 3.5794e-08 4.7293e-08 7.2418e-08 7.7794e-08 8.9294e-08
compose to_times values 1.0043e-08 1.5419e-08 2.1293e-08 3.2419e-08 3.7794e-08 4.9293e-08 7.4418e-08 7.9793e-08 9.1293e-08
compose trimcodes values (0) (1) (-1) (-15) (-16) (-31) (15) (16) (31)
let unsettled = 0
let k = 0
while k lt 9
  let t1 = from_times[k]
  let t2 = to_times[k]
  meas tran level avg v(trip) from=$&t1 to=$&t2
  * the servo dithers about the trip point in a cycle of up to eight clocks (at ss and -20 C with
  * passives at 1.15), so settling is judged on the two halves of the window, 1 ns each
  let t1end = t1 + 1e-9
  let t2start = t2 - 1e-9
  meas tran level_start avg v(trip) from=$&t1 to=$&t1end
  meas tran level_end avg v(trip) from=$&t2start to=$&t2
  if abs(level_end - level_start) gt 2e-3
    let unsettled = unsettled + 1
  end
  let level_mv = 1e3*level
  let thiscode = trimcodes[k]
  echo "trip point, code $&thiscode: $&level_mv mV"
  if thiscode = 0
    let trip0 = level_mv
  end
  if thiscode = -1
    let tripm1 = level_mv
  end
  if thiscode = -15
    let tripm15 = level_mv
  end
  if thiscode = -16
    let tripm16 = level_mv
  end
  if thiscode = -31
    let tripm31 = level_mv
  end
  if thiscode = 1
    let tripp1 = level_mv
  end
  if thiscode = 15
    let tripp15 = level_mv
  end
  if thiscode = 16
    let tripp16 = level_mv
  end
  if thiscode = 31
    let tripp31 = level_mv
  end
  let k = k + 1
end

let trim_up_mv = tripp31 - trip0
let trim_down_mv = trip0 - tripm31
let trim_range_mv = trim_up_mv
if trim_down_mv lt trim_up_mv
  let trim_range_mv = trim_down_mv
end
let trim_step_mv = $dc_step
compose trip_steps values tripp1-trip0 trip0-tripm1 tripp16-tripp15 tripm15-tripm16
let trip_step_worst = vecmax(trip_steps)
if trip_step_worst gt trim_step_mv
  let trim_step_mv = trip_step_worst
end
let trim_reversals = $dc_reversals
if vecmin(trip_steps) le 0
  let trim_reversals = trim_reversals + 1
end
let offset_code0_mv = trip0
if unsettled gt 0
  echo "the trip-point servo had not settled on $&unsettled codes"
  let trim_range_mv = 0
  let trim_step_mv = 1000
end
echo "trim_range_mv = $&trim_range_mv"
echo "trim_up_mv = $&trim_up_mv"
echo "trim_down_mv = $&trim_down_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_reversals = $&trim_reversals"
echo "dc_up_mv = $dc_up"
echo "dc_down_mv = $dc_down"
echo "dc_step_mv = $dc_step"
echo "offset_code0_mv = $&offset_code0_mv"
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc

.end
