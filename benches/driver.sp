driver output resistance and pad rise time
.include ../cells/tx_driver.sp

vsupply vdd 0 {vdd}

* output resistance from a 50 ohm load to the opposite rail, input held
vhigh inhigh 0 {vdd}
Xup inhigh padup vdd 0 tx_driver
Rloadup padup 0 50
vlow inlow 0 0
Xdown inlow paddown vdd 0 tx_driver
Rloaddown paddown vdd 50

* edges into the pad and far-end termination
vpulse pulsesource 0 pulse(0 {vdd} 50p 10p 10p 240p 500p)
Rpulse pulsesource in 200
Xedge in pad vdd 0 tx_driver
Cpad pad 0 150f
Rpad pad 0 50

.tran 0.5p 800p
.control
run
meas tran padup_v find v(padup) at=700p
meas tran paddown_v find v(paddown) at=700p
meas tran vddnow find v(vdd) at=700p
let driver_r_up_ohm = 50 * (vddnow - padup_v) / padup_v
let driver_r_down_ohm = 50 * paddown_v / (vddnow - paddown_v)
* the worse of the two is the one farther from 50 ohm
if abs(driver_r_down_ohm - 50) > abs(driver_r_up_ohm - 50)
  let driver_r_ohm = driver_r_down_ohm
else
  let driver_r_ohm = driver_r_up_ohm
end
print driver_r_ohm driver_r_up_ohm driver_r_down_ohm

meas tran high_v find v(pad) at=800p
let low_mark = 0.1 * high_v
let high_mark = 0.9 * high_v
meas tran rise_s trig v(pad) val=$&low_mark rise=2 targ v(pad) val=$&high_mark rise=2
meas tran fall_s trig v(pad) val=$&high_mark fall=1 targ v(pad) val=$&low_mark fall=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
print rise_ps fall_ps
* elapsed time of this single-thread run, for the CI CPU table
rusage totalcputime
.endc
.end
