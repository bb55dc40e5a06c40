Track-and-hold switch at minimum length
=======================================

The first cut of the transmission gates used l=0.13u devices (24 um each,
3 um fingers). On the track_hold_sine testbench at ss_cold, a sine fit of the
held samples left 2.97 LSB rms, and widening both devices to 96 um only
brought it to 0.80 LSB rms, with the droop at ff_hot rising to 0.16 LSB.

The cause is the threshold of the kit's sg13_lv devices, which is highest at
minimum length and on narrow fingers (reverse short-channel and narrow-width
effects). A DC sweep at ss_cold with the input at 0.54 V gave an nmos
conductance of 5.9 uS per um of width at l=0.13u with 1 um fingers, against
121 uS per um at l=0.5u with 12 um fingers.

We now use an nmos of w=24u l=0.5u ng=2 and a pmos of w=32u l=0.18u ng=4. The
same testbench leaves 0.13 LSB rms at ss_cold (32 samples), with the droop at
ff_hot at 0.12 LSB.
