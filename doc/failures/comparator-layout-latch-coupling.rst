Comparator offset from routing beside the latch nodes
=====================================================

The first extracted comparator that passed LVS tripped about 11 mV off
centre. comparator_trip at tt on the extracted netlist gave -22.71 mV at
code 0, -11.95 and -9.93 mV at codes 31 and 32, and +0.70 mV at code 63,
so the trim could barely reach a part with no offset at all.

The capacitance on Di+ and Di- was equal within 1%, so the cause was not on
the integrating nodes. The extracted netlist showed latch_n coupled by
5.4 fF to clock_b and 2.4 fF to clock, and latch_p coupled by 11.2 fF to
hold_n, because their channel tracks ran side by side over about 90 um.
clock_b falls as CLKC rises and kicks latch_n at the start of every
evaluation, and hold_n holds the previous decision, so each latch node
started from a different point.

The latch tracks now run between static trim lines (trim_b2 to trim_b3),
with a free track on either side. The same bench then gave -0.84 and
+1.34 mV at codes 31 and 32, and the latch nodes dropped from about 37 fF to
23 fF each.
