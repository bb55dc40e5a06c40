dac_weights stall on the comparator's output latch
==================================================

In a clean-clone CI run dac_weights stopped with 'timestep too small' at
14.7 ns on ff_hot sample 2 (trouble with node track), so the stretch row
dac_msb_weight_samples had no value there. ``signoff sim
signoff/lift_charge.toml dac_weights --corner ff_hot --samples 2`` repeats
it on commit a3702c0.

The bench holds the comparator in reset for the whole run, as an input load
on P and N. Its output latch, two cross-coupled NOR gates, keeps whatever it
had, and nothing in the bench sets it, so the operating point can leave it at
its balance point (hold_n at 0.71 V and hold_p at 0.70 V on that sample).
The latch then drifts off the balance and flips between 13 and 17 ns, and at
ff_hot sample 2 the step control gave up during that flip. With a 0.1 ns
maximum step the same deck runs through, which shows that the circuit is
not at fault. The converter clocks the comparator before it reads the latch.

The bench now starts the latch set with ``.ic`` on hold_n and hold_p, which
are labelled nets of the drawn comparator. No value of the bench depends on
the latch: on the stalled sample the MSB weight error is -0.236984 LSB when
the latch flips on its own and -0.236987 LSB when it starts set. dac_weights
at tt, ss_cold and ff_hot with two samples each ran through on commit
db95417.
