* converter testbench fixture: supplies, reference, clock, pins and loads
.include $ROOT/cells/sar_adc.spice

.param fclk=4e6 trim_code=32 cm={vref/2}
.param trim_bit0={trim_code-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param trim_bit4={floor(trim_code/16)-2*floor(trim_code/32)}
.param trim_bit5={floor(trim_code/32)-2*floor(trim_code/64)}

* Decks start the transient with uic: with every DAC plate floating in
* power-down the operating point does not converge, so the supplies rise at t = 0.

* The whole converter runs with ngspice's own charge tolerance. With the
* looser chgtol=1e-13 of the block benches its transient stalls now and then
* ('timestep too small') as the comparator output switches.
.option chgtol=1e-14

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 0.5
vddd vddd_src 0 {vddd}
rddd vddd_src VDDD 0.5
vss VSS 0 0

* reference, through the reference's source impedance of 100 ohm
vref vref_src 0 {vref}
rref vref_src VREF 100

* clock with 1 ns edges
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src CLK 100

* control pins and input, sources given by the deck
rrst rst_src RST_N 100
rpd pd_src PD 100
rinp inp_src INP 100
rinn inn_src INN 100

* trim code on pins
vtrim0 TRIM0 0 {vddd*trim_bit0}
vtrim1 TRIM1 0 {vddd*trim_bit1}
vtrim2 TRIM2 0 {vddd*trim_bit2}
vtrim3 TRIM3 0 {vddd*trim_bit3}
vtrim4 TRIM4 0 {vddd*trim_bit4}
vtrim5 TRIM5 0 {vddd*trim_bit5}

xdut VDDA VDDD VSS VREF INP INN CLK RST_N PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DONE sar_adc

* output pins drive 20 fF of wiring and a pad input each
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f
ccode4 CODE4 0 20f
ccode5 CODE5 0 20f
ccode6 CODE6 0 20f
ccode7 CODE7 0 20f
ccode8 CODE8 0 20f
ccode9 CODE9 0 20f
cdone DONE 0 20f

.save v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
