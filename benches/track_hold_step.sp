track_hold full-scale step: track error and hold droop

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

* Input, -0.5 V differential, stepping to +0.5 V as tracking starts and
* back to -0.5 V 100 ns into the hold
vinp inp_src 0 pwl(0 0.25 100n 0.25 101n 0.75 1200n 0.75 1201n 0.25)
vinn inn_src 0 pwl(0 0.75 100n 0.75 101n 0.25 1200n 0.25 1201n 0.75)
rinp inp_src inp 100
rinn inn_src inn 100

* Track pulse through a kit buffer, high for 1 us
vtrack track_src 0 pulse(0 {vddd} 100n 1n 1n 999n 4u)
xb track track_src vddd 0 sg13g2_buf_2

xdut inp inn p n track vdda 0 track_hold

* DAC and comparator estimate, 0.4 pF on each of P and N
xlp p 0 cparasitic c=400f
xln n 0 cparasitic c=400f

* Start in hold with the previous sample at -0.5 V
.ic v(p)=0.25 v(n)=0.75

.save v(p) v(n) v(inp) v(inn) v(track) v(half) i(vdda)
.tran 1n 4100n

.control
run
let lsb = 1/1024
let held = v(p)-v(n)
let error = v(p)-v(n)-v(inp)+v(inn)

* Sampling instant at the cell pin
meas tran t_sample when v(track)=v(half) fall=1 > /dev/null
let t_hold_start = t_sample+20e-9
let t_hold_end = t_sample+2990e-9

meas tran error_track find error at=$&t_sample > /dev/null
meas tran held_start find held at=$&t_hold_start > /dev/null
let drift = held-held_start
meas tran drift_end find drift at=$&t_hold_end > /dev/null

* Mean VDDA current over one conversion period
meas tran charge_vdda integ i(vdda) from=50e-9 to=4090e-9 > /dev/null

let track_error_lsb = abs(error_track)/lsb
let droop_lsb = abs(drift_end)/lsb
let driver_current_ua = -charge_vdda*250e3*1e6
echo "track_error_lsb = $&track_error_lsb"
echo "droop_lsb = $&droop_lsb"
echo "driver_current_ua = $&driver_current_ua"
rusage time
.endc

.end
