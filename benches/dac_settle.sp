cs_dac settling: precharge of C8 through the reference, then sharing of C8 onto P and N

xdut P N VREF PRE 0 0 0 0 0 0 0 0 0 CON8 0 0 0 0 0 0 0 0 POL8 VDDA 0 cs_dac

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* reference, 100 ohm is its source impedance
vref vref_src 0 {vref}
rref vref_src VREF 100

* track-and-hold stand-in: 4 x 5 pF cap_cmim on each of P and N
xthp1 P 0 cap_cmim w=57.7u l=57.7u
xthp2 P 0 cap_cmim w=57.7u l=57.7u
xthp3 P 0 cap_cmim w=57.7u l=57.7u
xthp4 P 0 cap_cmim w=57.7u l=57.7u
xthn1 N 0 cap_cmim w=57.7u l=57.7u
xthn2 N 0 cap_cmim w=57.7u l=57.7u
xthn3 N 0 cap_cmim w=57.7u l=57.7u
xthn4 N 0 cap_cmim w=57.7u l=57.7u

* comparator input estimate
xcmpp P 0 cparasitic c=50f
xcmpn N 0 cparasitic c=50f

* control inputs, each through 100 ohm and a kit buffer at VDDD
* PRE is high for 1 us from 11 ns. CON8 and POL8 rise together 125 ns after
* PRE falls, as on the falling clock edge of the first decision.
vpre pre_src 0 PULSE(0 {vddd} 10n 1n 1n 999n 10u)
vcon con_src 0 PULSE(0 {vddd} 1135n 1n 1n 10u 20u)
rpre pre_src pre_a 100
rcon8 con_src con8_a 100
rpol8 con_src pol8_a 100
xbpre PRE pre_a VDDD 0 sg13g2_buf_2
xbcon8 CON8 con8_a VDDD 0 sg13g2_buf_2
xbpol8 POL8 pol8_a VDDD 0 sg13g2_buf_2

* +0.4 V on P/N, so POL8 = 1 is the right decision. Every plate starts at the
* common mode, as after a conversion with a small residue.
.ic v(P)=0.7 v(N)=0.3
+ v(xdut.top0)=0.5 v(xdut.bot0)=0.5 v(xdut.top1)=0.5 v(xdut.bot1)=0.5
+ v(xdut.top2)=0.5 v(xdut.bot2)=0.5 v(xdut.top3)=0.5 v(xdut.bot3)=0.5
+ v(xdut.top4)=0.5 v(xdut.bot4)=0.5 v(xdut.top5)=0.5 v(xdut.bot5)=0.5
+ v(xdut.top6)=0.5 v(xdut.bot6)=0.5 v(xdut.top7)=0.5 v(xdut.bot7)=0.5
+ v(xdut.top8)=0.5 v(xdut.bot8)=0.5

.save v(P) v(N) v(VDDA) v(vref_src) v(PRE) v(CON8) v(xdut.top8) v(xdut.bot8) i(vref) i(vdda)

.tran 1n 2200n

.control
run
let vdd_v = v(VDDA)[0]
let vref_v = v(vref_src)[0]
let lsb = 1 / 1024
let vpn = v(P) - v(N)
let vc8 = v(xdut.top8) - v(xdut.bot8)

meas tran t_pre when v(PRE)=0.5*vdd_v fall=1
meas tran t_con when v(CON8)=0.5*vdd_v rise=1
let t_float = t_con - 1n
let t_fast = t_con + 62.5n
let t_slow = t_con + 125n
let t_end = t_con + 1u
meas tran vc_pre find vc8 at=$&t_pre
meas tran vc_float find vc8 at=$&t_float
meas tran v0 find vpn at=$&t_float
meas tran v_fast find vpn at=$&t_fast
meas tran v_slow find vpn at=$&t_slow
meas tran v_end find vpn at=$&t_end

* A shortfall d of C8's voltage moves the shared result by d C8 / (C8 + C_d),
* where C_d is the differential load. That ratio is taken from this run's own
* sharing step: v0 - v_end = (v0 + vc_float) C8 / (C8 + C_d).
let weight = (v0 - v_end) / (v0 + vc_float)
let pre_err = abs(weight * (vref_v - vc_pre) / lsb)
let float_err = weight * (vref_v - vc_float) / lsb
let settle = abs(v_slow - v_end) / lsb
let settle_fast = abs(v_fast - v_end) / lsb
echo "C8 share of the differential load: $&weight"
echo "C8 after precharge switches open, as shared error: $&float_err LSB"

* reference and supply charge over the whole run (one precharge of C_DAC)
let q_ref = integ(-i(vref))
let q_dd = integ(-i(vdda))
let q_ref_pc = q_ref[length(q_ref) - 1] * 1e12
let q_dd_pc = q_dd[length(q_dd) - 1] * 1e12
echo "reference charge $&q_ref_pc pC, VDDA charge $&q_dd_pc pC"

echo "precharge_error_lsb = $&pre_err"
echo "share_settle_lsb = $&settle"
echo "share_settle_fast_lsb = $&settle_fast"
.endc

.end
