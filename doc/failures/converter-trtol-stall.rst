Converter transient stalls at a raised trtol
============================================

XSPICE cuts trtol to 1 for every device of the converter, and setting it back
to 7 cut the CPU of a conversion by 40% with the same codes at tt (see the
CPU budget, cost of one conversion). The transient then stalled more often.
dc_linearity at ss_cold stopped with 'timestep too small' at 22.2578 us, and
midscale at tt retried one trial of 31 after a stall at 4.00633 us. At trtol
3, dc_linearity stopped at tt instead, at 10.508 us. At trtol 1 the same decks
ran through at all three corners, and midscale retried no trial.

Every stall came 6 to 8 ns after a rising clock edge, while the comparator
latch regenerates. In the stall at 10.508 us, latch_p and latch_n had come
down to 0.82 and 0.81 V and set and clear had just begun to rise. The step
fell to 2.5e-20 s, an eighth of the smallest step, so Newton failed at every
step size from that time point. 40 iterations a step (``itl4=40``) did not get
past it either. ngspice names no node ('cause unrecorded'), which points to a
device's own convergence test rather than a node voltage.

With ``abstol=1e-10`` in place of the default 1e-12 A, the same decks ran
through both stall points (tt at trtol 3, ss_cold at trtol 7). We suspect
that near the regeneration the kit's models do not bring their currents
within 1 pA of the last iteration. That is not proven, and ``abstol=1e-10``
has not been through the acceptance test of the CPU budget.

The converter fixture keeps the trtol of 1 that XSPICE sets, at which every
whole-converter bench runs through.
