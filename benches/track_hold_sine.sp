track_hold near-Nyquist sine: sampled values against the ideal input

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

* Input, 1.0 V peak-to-peak differential at 250 kHz x 61/128
.param fin=119140.625
vinp inp_src 0 sin(0.5 0.25 {fin} 0 0 0)
vinn inn_src 0 sin(0.5 -0.25 {fin} 0 0 0)
rinp inp_src inp 100
rinn inn_src inn 100

* Track pulse through a kit buffer, 1 us high every 4 us
vtrack track_src 0 pulse(0 {vddd} 100n 1n 1n 999n 4u)
xb track track_src vddd 0 sg13g2_buf_2

xdut inp inn p n track vdda 0 track_hold

* DAC and comparator estimate, 0.4 pF on each of P and N
xlp p 0 cparasitic c=400f
xln n 0 cparasitic c=400f

.ic v(p)=0.5 v(n)=0.5

.save v(p) v(n) v(track) v(half)
.tran 5n 129400n 0 20n

* The first period settles. Samples 2 to 33 are taken at the falling TRACK
* crossing of VDDD/2 at the cell pin and read back 200 ns into the hold.
* Thirty-two samples in steps of 61/128 cycle leave no phase gap wider than
* 17 degrees, where sixteen would leave one of 70 degrees.
.control
run
let fin = 119140.625
let omega = 2*pi*fin
let lsb = 1/1024
let held_pn = v(p)-v(n)

let time_sample = vector(32)
let held = vector(32)
let index = 0
foreach edge 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  meas tran t_edge when v(track)=v(half) fall=$edge > /dev/null
  let t_read = t_edge+200e-9
  meas tran held_edge find held_pn at=$&t_read > /dev/null
  let time_sample[index] = t_edge
  let held[index] = held_edge
  let index = index+1
end
let ideal = 0.5*sin(omega*time_sample)
let error = held-ideal
let raw_error_lsb_rms = sqrt(mean(error*error))/lsb
echo "raw_error_lsb_rms = $&raw_error_lsb_rms"

* Aperture delay from a least-squares fit of sine and cosine at fin
let s = sin(omega*time_sample)
let c = cos(omega*time_sample)
let ss = mean(s*s)
let cc = mean(c*c)
let sc = mean(s*c)
let hs = mean(held*s)
let hc = mean(held*c)
let det = ss*cc-sc*sc
let a = (hs*cc-hc*sc)/det
let b = (hc*ss-hs*sc)/det
let aperture_delay_ns = -atan(b/a)/omega*1e9
echo "aperture_delay_ns = $&aperture_delay_ns"

setplot new
let time_sample = tran1.time_sample
let ideal = tran1.ideal
let held = tran1.held
set wr_singlescale
wrdata th_samples.txt ideal held
rusage time
.endc

.end
