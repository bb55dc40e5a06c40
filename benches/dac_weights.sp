DAC and track-and-hold alone: MSB weight error from the sharing sequences of codes 511 and 512

* Analog core in the order of sar_adc (xth, then xdac, then xcmp), with nothing
* random ahead of it, so that a mismatch sample draws the same capacitors and
* transistors as the same sample of the whole converter.
xth INP INN P N TRACK VDDA VSS track_hold
xdac P N VREF PRE VSS
+ CON0 CON1 CON2 CON3 CON4 CON5 CON6 CON7 CON8
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 VDDA VSS cs_dac
xcmp P N CLKC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA VSS comparator

* wire loads of sar_adc
xwp P VSS cparasitic c=50f
xwn N VSS cparasitic c=50f
xwcmpp OUTP VSS cparasitic c=5f
xwcmpn OUTN VSS cparasitic c=5f
xwtrack TRACK VSS cparasitic c=10f
xwpre PRE VSS cparasitic c=20f
xwclkc CLKC VSS cparasitic c=10f
xwcon0 CON0 VSS cparasitic c=10f
xwcon1 CON1 VSS cparasitic c=10f
xwcon2 CON2 VSS cparasitic c=10f
xwcon3 CON3 VSS cparasitic c=10f
xwcon4 CON4 VSS cparasitic c=10f
xwcon5 CON5 VSS cparasitic c=10f
xwcon6 CON6 VSS cparasitic c=10f
xwcon7 CON7 VSS cparasitic c=10f
xwcon8 CON8 VSS cparasitic c=10f
xwpol0 POL0 VSS cparasitic c=10f
xwpol1 POL1 VSS cparasitic c=10f
xwpol2 POL2 VSS cparasitic c=10f
xwpol3 POL3 VSS cparasitic c=10f
xwpol4 POL4 VSS cparasitic c=10f
xwpol5 POL5 VSS cparasitic c=10f
xwpol6 POL6 VSS cparasitic c=10f
xwpol7 POL7 VSS cparasitic c=10f
xwpol8 POL8 VSS cparasitic c=10f

* comparator output load
xicmp COMP_B OUTP VDDD VSS sg13g2_buf_1
xicmpn COMPN_B OUTN VDDD VSS sg13g2_buf_1

* logic output cells into the analog blocks, as in sar_adc
xotrack TRACK track_l VDDD VSS sg13g2_buf_2
xopre PRE pre_l VDDD VSS sg13g2_buf_2
xoclkc CLKC clkc_l VDDD VSS sg13g2_buf_2
xocon0 CON0 con0_l VDDD VSS sg13g2_buf_1
xocon1 CON1 con1_l VDDD VSS sg13g2_buf_1
xocon2 CON2 con2_l VDDD VSS sg13g2_buf_1
xocon3 CON3 con3_l VDDD VSS sg13g2_buf_1
xocon4 CON4 con4_l VDDD VSS sg13g2_buf_1
xocon5 CON5 con5_l VDDD VSS sg13g2_buf_1
xocon6 CON6 con6_l VDDD VSS sg13g2_buf_1
xocon7 CON7 con7_l VDDD VSS sg13g2_buf_1
xocon8 CON8 con8_l VDDD VSS sg13g2_buf_1
xopol0 POL0 pol0_l VDDD VSS sg13g2_buf_1
xopol1 POL1 pol1_l VDDD VSS sg13g2_buf_1
xopol2 POL2 pol2_l VDDD VSS sg13g2_buf_1
xopol3 POL3 pol3_l VDDD VSS sg13g2_buf_1
xopol4 POL4 pol4_l VDDD VSS sg13g2_buf_1
xopol5 POL5 pol5_l VDDD VSS sg13g2_buf_1
xopol6 POL6 pol6_l VDDD VSS sg13g2_buf_1
xopol7 POL7 pol7_l VDDD VSS sg13g2_buf_1
xopol8 POL8 pol8_l VDDD VSS sg13g2_buf_1

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 0.5
vddd vddd_src 0 {vddd}
rddd vddd_src VDDD 0.5
vss VSS 0 0

* reference, 100 ohm is its source impedance
vref vref_src 0 {vref}
rref vref_src VREF 100

* input at the MSB transition, common mode at VREF/2
vinp inp_src 0 {vref/2}
vinn inn_src 0 {vref/2}
rinp inp_src INP 100
rinn inn_src INN 100

* trim code 100000, as in the converter fixture
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 0
vtrim4 TRIM4 0 0
vtrim5 TRIM5 0 {vddd}

* Logic outputs
* Three conversions of 16 cycles at 4 MHz, one every 4 us, with the switch
* sequences of codes 511, 512 and 514. TRACK and PRE are high for the first
* 1 us of each, and high from the start, so that the operating point has no
* floating plate. CONk and POLk change together on the falling clock edge at
* 1.25 us + (8 - k) 0.25 us into the conversion and clear at 3.75 us. Every
* source drives its buffer through 100 ohm with 100 ps edges.
*
*   conversion  start  code  POL8  POL7..POL1  POL0
*   0           0 us   511   0     1           1
*   1           4 us   512   1     0           0
*   2           8 us   514   1     0           1
vtrack track_src 0 pulse({vddd} 0 1u 0.1n 0.1n {3u-0.2n} 4u)
vpre pre_src 0 pulse({vddd} 0 1u 0.1n 0.1n {3u-0.2n} 4u)
rtrack track_src track_l 100
rpre pre_src pre_l 100

* comparator held in reset, an input load on P and N only
vclkc clkc_src 0 0
rclkc clkc_src clkc_l 100

vcon8 con8_src 0 pulse(0 {vddd} 1.25u 0.1n 0.1n {2.5u-0.1n} 4u)
vcon7 con7_src 0 pulse(0 {vddd} 1.5u 0.1n 0.1n {2.25u-0.1n} 4u)
vcon6 con6_src 0 pulse(0 {vddd} 1.75u 0.1n 0.1n {2u-0.1n} 4u)
vcon5 con5_src 0 pulse(0 {vddd} 2u 0.1n 0.1n {1.75u-0.1n} 4u)
vcon4 con4_src 0 pulse(0 {vddd} 2.25u 0.1n 0.1n {1.5u-0.1n} 4u)
vcon3 con3_src 0 pulse(0 {vddd} 2.5u 0.1n 0.1n {1.25u-0.1n} 4u)
vcon2 con2_src 0 pulse(0 {vddd} 2.75u 0.1n 0.1n {1u-0.1n} 4u)
vcon1 con1_src 0 pulse(0 {vddd} 3u 0.1n 0.1n {0.75u-0.1n} 4u)
vcon0 con0_src 0 pulse(0 {vddd} 3.25u 0.1n 0.1n {0.5u-0.1n} 4u)
rcon8 con8_src con8_l 100
rcon7 con7_src con7_l 100
rcon6 con6_src con6_l 100
rcon5 con5_src con5_l 100
rcon4 con4_src con4_l 100
rcon3 con3_src con3_l 100
rcon2 con2_src con2_l 100
rcon1 con1_src con1_l 100
rcon0 con0_src con0_l 100

vpol8 pol8_src 0 pwl(0 0 5.25u 0 5.2501u {vddd} 7.75u {vddd} 7.7501u 0
+ 9.25u 0 9.2501u {vddd} 11.75u {vddd} 11.7501u 0)
vpol7 pol7_src 0 pwl(0 0 1.5u 0 1.5001u {vddd} 3.75u {vddd} 3.7501u 0)
vpol6 pol6_src 0 pwl(0 0 1.75u 0 1.7501u {vddd} 3.75u {vddd} 3.7501u 0)
vpol5 pol5_src 0 pwl(0 0 2u 0 2.0001u {vddd} 3.75u {vddd} 3.7501u 0)
vpol4 pol4_src 0 pwl(0 0 2.25u 0 2.2501u {vddd} 3.75u {vddd} 3.7501u 0)
vpol3 pol3_src 0 pwl(0 0 2.5u 0 2.5001u {vddd} 3.75u {vddd} 3.7501u 0)
vpol2 pol2_src 0 pwl(0 0 2.75u 0 2.7501u {vddd} 3.75u {vddd} 3.7501u 0)
vpol1 pol1_src 0 pwl(0 0 3u 0 3.0001u {vddd} 3.75u {vddd} 3.7501u 0)
vpol0 pol0_src 0 pwl(0 0 3.25u 0 3.2501u {vddd} 3.75u {vddd} 3.7501u 0
+ 11.25u 0 11.2501u {vddd} 11.75u {vddd} 11.7501u 0)
rpol8 pol8_src pol8_l 100
rpol7 pol7_src pol7_l 100
rpol6 pol6_src pol6_l 100
rpol5 pol5_src pol5_l 100
rpol4 pol4_src pol4_l 100
rpol3 pol3_src pol3_l 100
rpol2 pol2_src pol2_l 100
rpol1 pol1_src pol1_l 100
rpol0 pol0_src pol0_l 100

* The comparator's output latch holds whatever it had, and the operating
* point can leave it at its balance point. It then flips some 15 ns into the
* run, and at ff_hot sample 2 the step control gave up there. Starting it set
* avoids that, and the latch is not read.
.ic v(xcmp.hold_n)=0 v(xcmp.hold_p)={vdd}

.save v(P) v(N)

.tran 1n 11.4u

.control
run

* Final residue of each sequence, just before the last decision's clock edge
* (3.375 us into the conversion), averaged over 20 ns.
let vpn = v(P) - v(N)
meas tran r511 avg vpn from=3.355u to=3.375u
meas tran r512 avg vpn from=7.355u to=7.375u
meas tran r514 avg vpn from=11.355u to=11.375u

* MSB weight error
* Each capacitor k shares a charge Q_k with the sign s_k that its POL sets,
* and every sequence ends with all nine shared, so a final residue is
* r = r_0 + g sum(s_k Q_k) with the same r_0 and g in all three. Then
*   r511 - r512 = 2 g (Q8 - (Q7 + ... + Q0))
*   r512 - r514 = 2 g Q0
* and Q0 is exactly the width of an odd code such as 513, which we take as
* 1 LSB. The error is E = (Q8 - (Q7 + ... + Q0) - Q0) / Q0, the amount by
* which codes 511 and 512 are each wider than code 513. Negative E is a light
* MSB, and it narrows both codes.
let e_signed = (r511 - r512) / (r512 - r514) - 1
let e_magnitude = abs(e_signed)
let unit_step_mv = (r512 - r514) / 2 * 1e3
echo "unit_step_mv = $&unit_step_mv"
echo "msb_weight_error_lsb = $&e_signed"
echo "msb_weight_error_magnitude_lsb = $&e_magnitude"

* Drawn capacitors of the sample. The converter decks reach the same devices
* one level down, as @c.xdut.xdac.xc8_0.c1[capacitance].
let c8_unit0_ff = @c.xdac.xc8_0.c1[capacitance] * 1e15
let c0_ff = @c.xdac.xc0_0.c1[capacitance] * 1e15
echo "c8_unit0_ff = $&c8_unit0_ff"
echo "c0_ff = $&c0_ff"
.endc

.end
