cs_dac switch order: polarity before connect, break-before-make, plate excursion

xdut P N VREF PRE 0 CON0 0 0 0 0 0 0 0 CON8 POL0 0 0 0 0 0 0 0 POL8 VDDA 0 cs_dac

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
* PRE is high 11..210 ns and 601..800 ns. CON and POL change on the same
* edges at 300 ns (POL to 1) and 900 ns (POL back to 0).
vpre pre_src 0 PULSE(0 {vddd} 10n 1n 1n 199n 590n)
vcon con_src 0 PULSE(0 {vddd} 300n 1n 1n 199n 600n)
vpol pol_src 0 PWL(0 0 300n 0 301n {vddd} 900n {vddd} 901n 0)
rpre pre_src pre_a 100
rcon8 con_src con8_a 100
rcon0 con_src con0_a 100
rpol8 pol_src pol8_a 100
rpol0 pol_src pol0_a 100
xbpre PRE pre_a VDDD 0 sg13g2_buf_2
xbcon8 CON8 con8_a VDDD 0 sg13g2_buf_2
xbcon0 CON0 con0_a VDDD 0 sg13g2_buf_2
xbpol8 POL8 pol8_a VDDD 0 sg13g2_buf_2
xbpol0 POL0 pol0_a VDDD 0 sg13g2_buf_2

* P above N, so that POL = 1 on the first connect is the right decision. The
* plates float while every switch is open, so they get an initial value too
* (the operating point does not converge without it).
.ic v(P)=0.6 v(N)=0.4
+ v(xdut.top0)=0.5 v(xdut.bot0)=0.5 v(xdut.top1)=0.5 v(xdut.bot1)=0.5
+ v(xdut.top2)=0.5 v(xdut.bot2)=0.5 v(xdut.top3)=0.5 v(xdut.bot3)=0.5
+ v(xdut.top4)=0.5 v(xdut.bot4)=0.5 v(xdut.top5)=0.5 v(xdut.bot5)=0.5
+ v(xdut.top6)=0.5 v(xdut.bot6)=0.5 v(xdut.top7)=0.5 v(xdut.bot7)=0.5
+ v(xdut.top8)=0.5 v(xdut.bot8)=0.5

.save v(P) v(N) v(POL8) v(POL0) v(CON8) v(CON0) v(VDDA)
.save v(xdut.polb8) v(xdut.polb0)
.save v(xdut.sn_dir8) v(xdut.sp_dir8) v(xdut.sn_rev8) v(xdut.sp_rev8)
.save v(xdut.sn_dir0) v(xdut.sp_dir0) v(xdut.sn_rev0) v(xdut.sp_rev0)
.save v(xdut.top0) v(xdut.bot0) v(xdut.top1) v(xdut.bot1) v(xdut.top2) v(xdut.bot2)
.save v(xdut.top3) v(xdut.bot3) v(xdut.top4) v(xdut.bot4) v(xdut.top5) v(xdut.bot5)
.save v(xdut.top6) v(xdut.bot6) v(xdut.top7) v(xdut.bot7) v(xdut.top8) v(xdut.bot8)

.tran 1n 1150n

.control
run
let vdd_v = v(VDDA)[0]

* A switch counts as on once its gate is 0.3 V past its rail. That is below
* the kit's constant-current threshold at every corner (0.33 V at ff_hot).
let von = 0.3
let margin = 1
let overlap = 0
foreach k 8 0
  let on_dir = (v(xdut.sn_dir$k) gt von) or (v(xdut.sp_dir$k) lt vdd_v - von)
  let on_rev = (v(xdut.sn_rev$k) gt von) or (v(xdut.sp_rev$k) lt vdd_v - von)
  let both = integ(on_dir and on_rev)
  let ov = both[length(both) - 1]
  let overlap = overlap + ov

  * Preset to values that fail, because a failed measure keeps its old value.
  let pol_a = 1
  let polb_a = 1
  let on_n_a = 0
  let on_p_a = 0
  let pol_b = 1
  let polb_b = 1
  let on_n_b = 0
  let on_p_b = 0

  * POL to 1 at 300 ns: the polarity nets are POL (rising) and polb (falling)
  meas tran pol_a when v(POL$k)=0.9*vdd_v rise=1
  meas tran polb_a when v(xdut.polb$k)=0.1*vdd_v fall=1
  meas tran on_n_a when v(xdut.sn_rev$k)=von rise=1
  meas tran on_p_a when v(xdut.sp_rev$k)=vdd_v-von fall=1

  * POL back to 0 at 900 ns
  meas tran pol_b when v(POL$k)=0.1*vdd_v fall=1
  meas tran polb_b when v(xdut.polb$k)=0.9*vdd_v rise=1
  meas tran on_n_b when v(xdut.sn_dir$k)=von rise=1
  meas tran on_p_b when v(xdut.sp_dir$k)=vdd_v-von fall=1

  let first_a = (on_n_a + on_p_a - abs(on_n_a - on_p_a)) / 2
  let settled_a = (pol_a + polb_a + abs(pol_a - polb_a)) / 2
  let first_b = (on_n_b + on_p_b - abs(on_n_b - on_p_b)) / 2
  let settled_b = (pol_b + polb_b + abs(pol_b - polb_b)) / 2
  let m_a = first_a - settled_a
  let m_b = first_b - settled_b
  echo "C$k margin after POL to 1: $&m_a s, after POL to 0: $&m_b s, overlap $&ov s"
  let margin = (margin + m_a - abs(margin - m_a)) / 2
  let margin = (margin + m_b - abs(margin - m_b)) / 2
end

* largest distance of any plate outside the rails, over the whole run
let excursion = 0
foreach k 0 1 2 3 4 5 6 7 8
  let above = vecmax(v(xdut.top$k) - v(VDDA))
  let below = vecmax(-v(xdut.top$k))
  let above_b = vecmax(v(xdut.bot$k) - v(VDDA))
  let below_b = vecmax(-v(xdut.bot$k))
  echo "C$k plates: top $&above above VDDA, $&below below VSS; bottom $&above_b above, $&below_b below"
  let excursion = (excursion + above + abs(excursion - above)) / 2
  let excursion = (excursion + below + abs(excursion - below)) / 2
  let excursion = (excursion + above_b + abs(excursion - above_b)) / 2
  let excursion = (excursion + below_b + abs(excursion - below_b)) / 2
end

let margin_ns = margin * 1e9
let overlap_ns = overlap * 1e9
echo "order_margin_ns = $&margin_ns"
echo "bbm_overlap_ns = $&overlap_ns"
echo "plate_excursion_v = $&excursion"
.endc

.end
