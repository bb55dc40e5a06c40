* Sharing sequences and track-and-hold samples for the model

* A sharing run has conversions of 16 clock periods. TRACK and PRE are high
* from the start, so that the operating point has no floating plate, fall
* after cycle 3 and rise again at the next conversion. CONk sets on the
* falling clock edge after the decision of bit k+1 and clears at 15 tclk.
* POLk follows CONk where pol_k is 1. Every source drives its cell through
* 100 ohm with 100 ps edges.
*
* A track-and-hold run keeps the DAC off and shortens each conversion to
* length clock periods, since nothing after the first decision's edge
* matters to the next sample. P and N are shorted for half a period before
* the next track, leaving the residue near zero as a finished conversion does.
.param tclk=250n length=16 vstep=0.25 amp=0 fin=109375 dac_on=1 short_on=0
.param pol_0=1 pol_1=1 pol_2=1 pol_3=1 pol_4=1 pol_5=1 pol_6=0 pol_7=0 pol_8=1

* input, a step to vstep after the first conversion plus a sine of peak amp
vinp inp_step 0 pwl(0 {vref/2} {15.5*tclk} {vref/2} {15.5*tclk+1n} {vref/2+vstep/2})
vinn inn_step 0 pwl(0 {vref/2} {15.5*tclk} {vref/2} {15.5*tclk+1n} {vref/2-vstep/2})
vsinp inp_src inp_step sin(0 {amp/2} {fin})
vsinn inn_src inn_step sin(0 {-amp/2} {fin})
rinp inp_src INP 100
rinn inn_src INN 100

vtrack track_src 0 pulse({vddd} 0 {4*tclk+logic_delay} 0.1n 0.1n {(length-4)*tclk-0.1n} {length*tclk})
vpre pre_src 0 pulse({vddd} 0 {4*tclk+logic_delay} 0.1n 0.1n {(length-4)*tclk-0.1n} {length*tclk})
rtrack track_src track_l 100
rpre pre_src pre_l 100

* comparator held in reset, an input load on P and N only
vclkc clkc_src 0 0
rclkc clkc_src clkc_l 100

* With the DAC off, its pulses start a second later, so that their edges add no
* breakpoints to the track-and-hold run.
vcon8 con8_src 0 pulse(0 {vddd*dac_on} {5*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {10*tclk-0.1n} {16*tclk})
vcon7 con7_src 0 pulse(0 {vddd*dac_on} {6*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {9*tclk-0.1n} {16*tclk})
vcon6 con6_src 0 pulse(0 {vddd*dac_on} {7*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {8*tclk-0.1n} {16*tclk})
vcon5 con5_src 0 pulse(0 {vddd*dac_on} {8*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {7*tclk-0.1n} {16*tclk})
vcon4 con4_src 0 pulse(0 {vddd*dac_on} {9*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {6*tclk-0.1n} {16*tclk})
vcon3 con3_src 0 pulse(0 {vddd*dac_on} {10*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {5*tclk-0.1n} {16*tclk})
vcon2 con2_src 0 pulse(0 {vddd*dac_on} {11*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {4*tclk-0.1n} {16*tclk})
vcon1 con1_src 0 pulse(0 {vddd*dac_on} {12*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {3*tclk-0.1n} {16*tclk})
vcon0 con0_src 0 pulse(0 {vddd*dac_on} {13*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {2*tclk-0.1n} {16*tclk})
rcon8 con8_src con8_l 100
rcon7 con7_src con7_l 100
rcon6 con6_src con6_l 100
rcon5 con5_src con5_l 100
rcon4 con4_src con4_l 100
rcon3 con3_src con3_l 100
rcon2 con2_src con2_l 100
rcon1 con1_src con1_l 100
rcon0 con0_src con0_l 100

vpol8 pol8_src 0 pulse(0 {vddd*dac_on*pol_8} {5*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {10*tclk-0.1n} {16*tclk})
vpol7 pol7_src 0 pulse(0 {vddd*dac_on*pol_7} {6*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {9*tclk-0.1n} {16*tclk})
vpol6 pol6_src 0 pulse(0 {vddd*dac_on*pol_6} {7*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {8*tclk-0.1n} {16*tclk})
vpol5 pol5_src 0 pulse(0 {vddd*dac_on*pol_5} {8*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {7*tclk-0.1n} {16*tclk})
vpol4 pol4_src 0 pulse(0 {vddd*dac_on*pol_4} {9*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {6*tclk-0.1n} {16*tclk})
vpol3 pol3_src 0 pulse(0 {vddd*dac_on*pol_3} {10*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {5*tclk-0.1n} {16*tclk})
vpol2 pol2_src 0 pulse(0 {vddd*dac_on*pol_2} {11*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {4*tclk-0.1n} {16*tclk})
vpol1 pol1_src 0 pulse(0 {vddd*dac_on*pol_1} {12*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {3*tclk-0.1n} {16*tclk})
vpol0 pol0_src 0 pulse(0 {vddd*dac_on*pol_0} {13*tclk+logic_delay+(1-dac_on)} 0.1n 0.1n {2*tclk-0.1n} {16*tclk})
rpol8 pol8_src pol8_l 100
rpol7 pol7_src pol7_l 100
rpol6 pol6_src pol6_l 100
rpol5 pol5_src pol5_l 100
rpol4 pol4_src pol4_l 100
rpol3 pol3_src pol3_l 100
rpol2 pol2_src pol2_l 100
rpol1 pol1_src pol1_l 100
rpol0 pol0_src pol0_l 100

* residue short
vshort short_ctl 0 pulse(0 {short_on} {(length-1)*tclk+logic_delay} 1n 1n {0.5*tclk} {length*tclk})
sshort P N short_ctl 0 residue_short
.model residue_short sw vt=0.5 vh=0 ron=10 roff=1e14

.save v(P) v(N)
