comparator input-referred noise, .noise weighted by the integration window

* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in a transient, so we take the integration window from a transient
* at zero input, and the density from .noise with the clock high and both Di
* nodes held at their mid-window voltage. The window runs from the CLKC edge
* until the mean of Di+ and Di- reaches VDDA less the latch nmos threshold. The
* input-referred density is weighted by the window's sinc^2 and integrated from
* 10 Hz, below the lowest bin of a 2^14-point FFT at 250 kS/s, to 10 GHz. Reset
* kT/C on the Di nodes and noise during regeneration are not counted.

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param rhold=1e15 vhold={vdd/2} clocked=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalfd half_d 0 {vddd/2}

* input at mid-scale through 100 ohm onto C_TH
* The source resistors are noiseless because during a decision the inputs sit
* on the held capacitors, whose kT/C belongs to the sampling budget.
vcommon inn_src 0 0.5
vdiff inp_src inn_src dc 0 ac 1
rinp inp_src inp 100 noisy=0
rinn inn_src inn 100 noisy=0
xcthp inp 0 cparasitic c=20p
xcthn inn 0 cparasitic c=20p

* clock through a kit buffer
* Its DC value (clock high) serves the operating points, the pulse the transient.
vclock clock_src 0 dc {vddd*(1-clocked)} pulse(0 {vddd} 5n 1n 1n 61.5n 250n)
xclock clkc clock_src vddd 0 sg13g2_buf_2

* trim code 32
vtrim0 trim0 0 {vddd*b0}
vtrim1 trim1 0 {vddd*b1}
vtrim2 trim2 0 {vddd*b2}
vtrim3 trim3 0 {vddd*b3}
vtrim4 trim4 0 {vddd*b4}
vtrim5 trim5 0 {vddd*b5}

xdut inp inn clkc outp outn trim0 trim1 trim2 trim3 trim4 trim5 vdda 0 comparator

* Di holds
* rhold is 1e15 ohm (open) in the transient and 1 ohm for the operating points.
* The hold resistors are noiseless, so the noise current of every device on Di
* flows into the hold sources, and the H sources give the difference as a
* voltage. A 1 ohm resistor with thermal noise would swamp the input pair.
vhold_p hold_p 0 {vhold}
vhold_n hold_n 0 {vhold}
rhold_p xdut.dip hold_p {rhold} noisy=0
rhold_n xdut.din hold_n {rhold} noisy=0
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1

* latch nmos replica for its threshold
* We read a replica because the cell's devices lose their names in an
* extracted netlist. It must keep the size of xlatch_np in the cell.
vreplica replica_source 0 {vhold}
xreplica vdda vdda replica_source 0 sg13_lv_nmos w=4u l=0.6u ng=2

* logic input load
xloadp outp_logic outp vddd 0 sg13g2_buf_1
xloadn outn_logic outn vddd 0 sg13g2_buf_1
xwirep outp 0 cparasitic c=5f
xwiren outn 0 cparasitic c=5f

.save v(clkc) v(half_d) v(vdda) v(xdut.dip) v(xdut.din) v(xdut.tail) v(inp) v(inn) i(vhold_p) i(vhold_n)

.control
option noinit

* end of the window, with the threshold at its own source voltage
alterparam rhold = 1
let step = 0
while step < 4
  reset
  op
  let latch_vth = @n.xreplica.nsg13_lv_nmos[vth]
  let di_end = v(vdda) - latch_vth
  set di_end = $&di_end
  alterparam vhold = $di_end
  let step = step + 1
end
set latch_vth = $&latch_vth

* integration window from reset at zero input
alterparam rhold = 1e15
alterparam clocked = 1
reset
tran 10p 40n
let di = (v(xdut.dip) + v(xdut.din))/2
meas tran t_edge when v(clkc)=v(half_d) rise=1
meas tran t_end when di=$di_end fall=1
let t_mid = (t_edge + t_end)/2
meas tran di_mid find di at=$&t_mid
meas tran tail_tran find v(xdut.tail) at=$&t_mid
let tint = t_end - t_edge
set tint = $&tint
set di_mid = $&di_mid
set tail_tran = $&tail_tran

* operating point in mid-window
alterparam rhold = 1
alterparam clocked = 0
alterparam vhold = $di_mid
reset
op
let tail_op = v(xdut.tail)
let tail_ua = -1e6*(i(vhold_p) + i(vhold_n))
print tail_op tail_ua
let tail_error = abs(tail_op - $tail_tran)
set tail_error = $&tail_error

* input-referred density at the pins
* The .save list would stop .noise, so it is cleared first.
ac dec 50 10 10g
let pin_gain = mag(v(inp) - v(inn))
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

.end
