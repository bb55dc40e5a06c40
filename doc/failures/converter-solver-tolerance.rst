Wrong comparator decisions at loose tolerances
==============================================

One conversion of the whole converter costs about a minute of CPU, so we tried
looser solver tolerances on a dc_linearity deck cut to a single point. With
``reltol=1e-3``, or with ``chgtol=1e-12``, the comparator took decisions that
the default tolerances did not, and the code changed. The StrongARM resolves
0.1 mV over a few nanoseconds on nodes of about 250 fF, so a charge error of
1e-12 C is far larger than the signal it integrates.

The sign-off options keep ``reltol=1e-4``. We first set ``chgtol=1e-13`` for
every bench, which agreed with the default settings on the held P and N
voltages within 1 uV in that deck and took roughly half the CPU. It later made
the converter transient stall (see the note on converter transient stalls), so
the whole-converter decks are back at ngspice's default of 1e-14, and only the
block benches keep 1e-13. KLU was slower on this netlist and failed to
converge, so the default sparse solver stays.
