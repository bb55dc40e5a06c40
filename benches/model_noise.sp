* Comparator input-referred noise for the model, as comparator_noise

* The same estimate as the comparator_noise bench, with the comparator in the
* analog core: .noise with the clock high and Di+ and Di- held at their
* mid-window voltage, weighted by the integration window of a transient at
* zero input. P and N are driven through noiseless 100 ohm with the
* track-and-hold open, so that its switches add no noise.
.param rhold=1e15 vhold={vdd/2} clocked=0

vhalfd half_d 0 {vddd/2}

* input at mid-scale
vcommon pin_n 0 {vref/2}
vdiff pin_p pin_n dc 0 ac 1
rinp pin_p P 100 noisy=0
rinn pin_n N 100 noisy=0
vcm cm 0 {vref/2}
rthp cm INP 100
rthn cm INN 100

* control
* The clock's DC value (high) serves the operating points, the pulse the transient.
vtrack track_l 0 0
vpre pre_l 0 {vddd}
vclock clkc_src 0 dc {vddd*(1-clocked)} pulse(0 {vddd} 5n 1n 1n 61.5n 250n)
rclkc clkc_src clkc_l 100
vcon0 con0_l 0 0
vcon1 con1_l 0 0
vcon2 con2_l 0 0
vcon3 con3_l 0 0
vcon4 con4_l 0 0
vcon5 con5_l 0 0
vcon6 con6_l 0 0
vcon7 con7_l 0 0
vcon8 con8_l 0 0
vpol0 pol0_l 0 0
vpol1 pol1_l 0 0
vpol2 pol2_l 0 0
vpol3 pol3_l 0 0
vpol4 pol4_l 0 0
vpol5 pol5_l 0 0
vpol6 pol6_l 0 0
vpol7 pol7_l 0 0
vpol8 pol8_l 0 0

* Di holds, as in comparator_noise
vhold_p hold_p 0 {vhold}
vhold_n hold_n 0 {vhold}
rhold_p xcmp.dip hold_p {rhold} noisy=0
rhold_n xcmp.din hold_n {rhold} noisy=0
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1

* latch nmos replica for its threshold, the size of xlatch_np in the cell
vreplica replica_source 0 {vhold}
xreplica VDDA VDDA replica_source 0 sg13_lv_nmos w=4u l=0.6u ng=2

.save v(CLKC) v(half_d) v(VDDA) v(xcmp.dip) v(xcmp.din) v(xcmp.tail) v(P) v(N) i(vhold_p) i(vhold_n)

.control
option noinit

* The holds, the clock and the replica are moved with alter, since a reset
* parses the whole analog core again, about 2.4 s each time.

* end of the window, with the threshold at its own source voltage
alter rhold_p = 1
alter rhold_n = 1
let step = 0
while step < 4
  op
  let latch_vth = @n.xreplica.nsg13_lv_nmos[vth]
  let di_end = v(vdda) - latch_vth
  set di_end = $&di_end
  alter vhold_p dc = $di_end
  alter vhold_n dc = $di_end
  alter vreplica dc = $di_end
  let step = step + 1
end
set latch_vth = $&latch_vth
let clock_high = 2*v(half_d)
set clock_high = $&clock_high

* integration window from reset at zero input
* The transient takes a 50 ps maximum step, five times comparator_noise's, to
* save time. At tt that moved the window by 0.15% and the noise by 0.1%. It
* ends at 25 ns, since the window closes by 14 ns even at ss_cold (8.1 ns from
* the clock edge at 6 ns).
alter rhold_p = 1e15
alter rhold_n = 1e15
alter vclock dc = 0
tran 10p 25n 0 50p
let di = (v(xcmp.dip) + v(xcmp.din))/2
meas tran t_edge when v(clkc)=v(half_d) rise=1
meas tran t_end when di=$di_end fall=1
let t_mid = (t_edge + t_end)/2
meas tran di_mid find di at=$&t_mid
meas tran tail_tran find v(xcmp.tail) at=$&t_mid
let tint = t_end - t_edge
set tint = $&tint
set di_mid = $&di_mid
set tail_tran = $&tail_tran

* operating point in mid-window
alter rhold_p = 1
alter rhold_n = 1
alter vclock dc = $clock_high
alter vhold_p dc = $di_mid
alter vhold_n dc = $di_mid
alter vreplica dc = $di_mid
op
let tail_op = v(xcmp.tail)
let tail_ua = -1e6*(i(vhold_p) + i(vhold_n))
print tail_op tail_ua
let tail_error = abs(tail_op - $tail_tran)
set tail_error = $&tail_error

* input-referred density at the pins
* The .save list would stop .noise, so it is cleared first.
ac dec 50 10 10g
let pin_gain = mag(v(P) - v(N))
set acplot = $curplot
delete all
noise v(sense_p,sense_n) vdiff dec 50 10 10g
setplot previous
let density = inoise_spectrum*{$acplot}.pin_gain
let f = real(frequency)
wrdata spectrum.txt density

* window weighting and integration
* Past two lobes the grid no longer resolves sinc^2, so its mean 1/(2 x^2) is used.
let tint = $tint
let x = pi*f*tint
let near = x lt 2*pi
let weight = near*(sin(x)/x)^2 + (1 - near)*0.5/x^2
let psd = density^2*weight
let n = length(f)
let last = n - 1
let upper = n - 2
let area = 0.5*(psd[1,$&last] + psd[0,$&upper])*(f[1,$&last] - f[0,$&upper])
let variance = mean(area)*(n - 1)

* white density at the noise bandwidth 1/(2 T)
let index = floor(mean(f lt 0.5/tint)*n + 0.5)
let white = density[$&index]

* figures
* A tail voltage away from the transient's means .noise did not run at the
* intended point, so the figures are then left out.
let input_noise = 1e3*sqrt(variance)
let integration = 1e9*tint
let white_nv = 1e9*white
if $tail_error lt 5m
  echo "latch_vth_v = $latch_vth"
  echo "integration_ns = $&integration"
  echo "noise_density_nv = $&white_nv"
  echo "input_noise_mv = $&input_noise"
else
  echo "operating point off by $tail_error V in the tail"
end
.endc

