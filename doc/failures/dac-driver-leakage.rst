DAC switch driver leakage in power-down
=======================================

In power-down the DAC drew 124.0 nA from VDDA at ff_hot, most of it in the
NAND and NOR gates that drive its switches, in the connect-delay nmos and in
the small inverters beside them, each leaking through the half that is off.
With the comparator's 66.8 nA and the track-and-hold's 8.2 nA the converter
drew 199 nA against the stretch row's 100 nA.

cs_dac now has a PD input, wired from PD_B in sar_adc. Every gate whose
output is high in power-down has a footer switched by the complement of PD,
and every gate whose output is low has a header switched by PD, so the
NAND outputs stay high and the NOR outputs low and no switch closes or
floats. The headers are 0.40 um long, since a long pmos of this kit leaks
about ten times less, and the footers are short, since a long nmos leaks
more. In a stack of two off devices the one that leaks less sets the
current, so the footers and headers were made narrow enough to leak less
than the gate they cut. The NOR pull-ups were made a fifth stronger to make
up for their header.

On commit db95417 powerdown_blocks at ff_hot gives 24.7 nA for the DAC
(40.6 nA with short headers and 30.5 nA with wider ones in the two earlier
attempts) and the powerdown bench 99.52 nA for the converter. wake at tt
still gives the first valid code after 1.069 periods.
