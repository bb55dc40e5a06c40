* Comparator trip points and decision delays for the model

* P and N are driven from outside through 100 ohm with the track-and-hold
* open, PRE high and every sharing switch open. The input steps on each
* falling clock edge to the next of the levels d1 to d7, added to vd. A trip
* search keeps them at zero, moves the input with vtripp and vtripn (by
* alter, which needs no reset) and reads the first decision only.
.param tclk=250n vd=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0
vinp pwl_p 0 pwl(0 {vref/2+(vd+d1)/2}
+ {20n+0.5*tclk} {vref/2+(vd+d1)/2} {20n+0.5*tclk+1n} {vref/2+(vd+d2)/2}
+ {20n+1.5*tclk} {vref/2+(vd+d2)/2} {20n+1.5*tclk+1n} {vref/2+(vd+d3)/2}
+ {20n+2.5*tclk} {vref/2+(vd+d3)/2} {20n+2.5*tclk+1n} {vref/2+(vd+d4)/2}
+ {20n+3.5*tclk} {vref/2+(vd+d4)/2} {20n+3.5*tclk+1n} {vref/2+(vd+d5)/2}
+ {20n+4.5*tclk} {vref/2+(vd+d5)/2} {20n+4.5*tclk+1n} {vref/2+(vd+d6)/2}
+ {20n+5.5*tclk} {vref/2+(vd+d6)/2} {20n+5.5*tclk+1n} {vref/2+(vd+d7)/2})
vinn pwl_n 0 pwl(0 {vref/2-(vd+d1)/2}
+ {20n+0.5*tclk} {vref/2-(vd+d1)/2} {20n+0.5*tclk+1n} {vref/2-(vd+d2)/2}
+ {20n+1.5*tclk} {vref/2-(vd+d2)/2} {20n+1.5*tclk+1n} {vref/2-(vd+d3)/2}
+ {20n+2.5*tclk} {vref/2-(vd+d3)/2} {20n+2.5*tclk+1n} {vref/2-(vd+d4)/2}
+ {20n+3.5*tclk} {vref/2-(vd+d4)/2} {20n+3.5*tclk+1n} {vref/2-(vd+d5)/2}
+ {20n+4.5*tclk} {vref/2-(vd+d5)/2} {20n+4.5*tclk+1n} {vref/2-(vd+d6)/2}
+ {20n+5.5*tclk} {vref/2-(vd+d6)/2} {20n+5.5*tclk+1n} {vref/2-(vd+d7)/2})
vtripp pin_p pwl_p dc 0
vtripn pin_n pwl_n dc 0
rinp pin_p P 100
rinn pin_n N 100

* track-and-hold inputs at the common mode
vcm cm 0 {vref/2}
rthp cm INP 100
rthn cm INN 100

* control, the comparator clock rising at 20 ns and every tclk after
vtrack track_l 0 0
vpre pre_l 0 {vddd}
vclkc clkc_src 0 pulse(0 {vddd} {20n+logic_delay} 0.1n 0.1n {tclk/2-0.1n} {tclk})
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

.save v(OUTP) v(OUTN) v(P) v(N)
