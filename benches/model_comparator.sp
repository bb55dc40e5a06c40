* Comparator trip points and decision delays for the model

* P and N are driven from outside through 100 ohm with the track-and-hold
* open, PRE high and every sharing switch open. Every trial is one decision
* from reset at the first clock edge. The input (vtripp, vtripn) and the trim
* code are moved with alter, which needs no reset.
.param edge=0.5n outp_before=0
vtripp pin_p cm dc 0
vtripn pin_n cm dc 0
rinp pin_p P 100
rinn pin_n N 100

* track-and-hold inputs at the common mode
vcm cm 0 {vref/2}
rthp cm INP 100
rthn cm INN 100

* control, the comparator clock rising once at edge
vtrack track_l 0 0
vpre pre_l 0 {vddd}
vclkc clkc_src 0 pulse(0 {vddd} {edge+logic_delay} 0.1n 0.1n 1u 2u)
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

* output latch state before the decision
* Without it the operating point leaves the NOR pair at its metastable point,
* and its resolution near the clock edge moved trip points erratically by tens
* of uV from one input to the next.
.ic v(xcmp.hold_p)={vdd*outp_before} v(xcmp.hold_n)={vdd*(1-outp_before)}

* Plain Newton from the junction guesses never converges on this netlist, so
* each operating point goes straight to gmin stepping.
.option noopiter

.save v(OUTP) v(OUTN) v(xcmp.set) v(xcmp.clear)
