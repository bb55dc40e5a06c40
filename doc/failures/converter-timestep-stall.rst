Converter transient stalls as the comparator switches
=====================================================

After the trim banks were resized, the whole-converter decks began to stop
with 'timestep too small', 6 to 10 ns after a rising clock edge, while the
comparator latch regenerates: dc_linearity at tt (15.5 us) and at ss_cold
(9.0 us), supply_current at tt (22.5 us) and wake at ss_cold (17.8 us). The
same decks had run through before the change, and the stall moved with the
time grid (10.5 us with a 0.5 ns print step, 16.8 us with a 10 ns maximum
step), so it has no single cause in the circuit. No node was outside the
rails at the stall. A 1 Tohm shunt on every node, a hysteresis band on the
analog-to-logic bridges and the trapezoidal method each cleared some cases
and not others.

The cause was our own ``chgtol=1e-13`` in the sign-off options, ten times
looser than ngspice's default, which we had set to halve the CPU of the
converter. The converter fixture now sets ``.option chgtol=1e-14`` for every
whole-converter deck and for the converter session of msb_dnl, and every
whole-converter bench then ran through at every corner, at about 1.4 times
the CPU. The block benches keep the looser tolerance, and the comparator trim
session and the converter session retry a stalled trial once with a finer
maximum step, printing how many trials they retried.
