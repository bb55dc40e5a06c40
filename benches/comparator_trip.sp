comparator trip point across the trim codes and their carries, decision time and charge per decision

.param vdiff=0 v1=0 v2=0 v3=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalfa half_a 0 {vdd/2}
vhalfd half_d 0 {vddd/2}

* inputs through 100 ohm onto C_TH, with cparasitic standing in for the 20 pF cap_cmim
* The PWL steps between decisions only in the decision-time run, where v1 to v3
* are set; the trip search keeps them at vdiff.
vinp inp_src 0 pwl(0 {0.5+(vdiff+v1)/2} 130n {0.5+(vdiff+v1)/2} 132n {0.5+(vdiff+v2)/2}
+ 380n {0.5+(vdiff+v2)/2} 382n {0.5+(vdiff+v3)/2})
vinn inn_src 0 pwl(0 {0.5-(vdiff+v1)/2} 130n {0.5-(vdiff+v1)/2} 132n {0.5-(vdiff+v2)/2}
+ 380n {0.5-(vdiff+v2)/2} 382n {0.5-(vdiff+v3)/2})
rinp inp_src inp 100
rinn inn_src inn 100
xcthp inp 0 cparasitic c=20p
xcthn inn 0 cparasitic c=20p

* clock through a kit buffer, high 62.5 ns of every 250 ns
vclock clock_src 0 pulse(0 {vddd} 5n 1n 1n 61.5n 250n)
xclock clkc clock_src vddd 0 sg13g2_buf_2

* trim code
vtrim0 trim0 0 {vddd*b0}
vtrim1 trim1 0 {vddd*b1}
vtrim2 trim2 0 {vddd*b2}
vtrim3 trim3 0 {vddd*b3}
vtrim4 trim4 0 {vddd*b4}
vtrim5 trim5 0 {vddd*b5}

xdut inp inn clkc outp outn trim0 trim1 trim2 trim3 trim4 trim5 vdda 0 comparator

* logic input load
xloadp outp_logic outp vddd 0 sg13g2_buf_1
xloadn outn_logic outn vddd 0 sg13g2_buf_1
xwirep outp 0 cparasitic c=5f
xwiren outn 0 cparasitic c=5f

.save v(outp) v(outn) v(clkc) v(half_a) v(half_d) i(vdda)

.control
option noinit
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 47 48 63 )
foreach code $codes
  let k = 0
  while k < 6
    let bit = floor($code/2^k) - 2*floor($code/2^(k+1))
    alterparam b{$&k} = $&bit
    let k = k + 1
  end

  * trip point by bisection, one decision from the reset state per step
  let low = -40m
  let high = 40m
  let step = 0
  while step < 13
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 0.1n 66n
    meas tran vp find v(outp) at=65n
    meas tran vn find v(outn) at=65n
    if vp > vn
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trip_mv = 1000*(low + high)/2
  echo "vos_code{$code}_mv = $&trip_mv"
  let vos{$code} = (low + high)/2
end

* steps across the carries into each bit, and the mean step
* A carry into bit k swaps bits 0 to k-1 for bit k, so its step shows how well
* C_k matches the sum of the units below it.
let carry1 = abs(vos2 - vos1)
let carry2 = abs(vos4 - vos3)
let carry3 = abs(vos8 - vos7)
let carry4 = abs(vos16 - vos15)
let carry5 = abs(vos32 - vos31)
let carry4_high = abs(vos48 - vos47)
let largest = abs(vos1 - vos0)
foreach step carry1 carry2 carry3 carry4 carry5 carry4_high
  if $step > largest
    let largest = $step
  end
end
let carry_mv = 1000*largest
let mean_mv = 1000*abs(vos63 - vos0)/63
echo "max_carry_step_mv = $&carry_mv"
echo "mean_step_mv = $&mean_mv"

* decision time and charge at code 32, overdrive 0.1 mV about its trip point
* The first decision sets OUTP low, the second (0.1 mV above the trip point)
* raises OUTP and the third (0.1 mV below) raises OUTN.
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 1
alterparam vdiff = $&vos32
alterparam v1 = -5m
alterparam v2 = 0.1m
alterparam v3 = -0.1m
reset
tran 0.1n 560n
meas tran t_rise_p when v(clkc)=v(half_d) rise=2
meas tran t_outp when v(outp)=v(half_a) rise=1 td=250n
meas tran t_rise_n when v(clkc)=v(half_d) rise=3
meas tran t_outn when v(outn)=v(half_a) rise=1 td=500n
let idd = -i(vdda)
meas tran charge integ idd from=250n to=500n
let delay_p = 1e9*(t_outp - t_rise_p)
let delay_n = 1e9*(t_outn - t_rise_n)
let decision = delay_p
if delay_n > delay_p
  let decision = delay_n
end
let charge_pc = 1e12*charge
echo "decision_ns = $&decision"
echo "charge_pc = $&charge_pc"
echo "delay_outp_ns = $&delay_p delay_outn_ns = $&delay_n"
.endc

.end
