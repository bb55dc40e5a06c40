* Analog core of sar_adc for the model's block runs

* Order of sar_adc (xth, then xdac, then xcmp) with nothing random ahead, so
* that a mismatch sample draws the same devices as the whole converter's.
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

* comparator output into the logic
xicmp COMP_B OUTP VDDD VSS sg13g2_buf_1
xicmpn COMPN_B OUTN VDDD VSS sg13g2_buf_1

* logic output cells into the analog blocks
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

* trim code
.param trim_code=32
vtrim0 TRIM0 0 {vddd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 TRIM1 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 TRIM2 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 TRIM3 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 TRIM4 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 TRIM5 0 {vddd*(floor(trim_code/32)-2*floor(trim_code/64))}

* The logic's clock-to-output, CLK pin to a logic output pin: the CLK input
* buffer, the bridges and the cosim delay of sar_adc.spice. Every control
* source below is delayed by it, so that times are counted from CLK edges.
.param logic_delay=0.35n
