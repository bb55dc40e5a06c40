Trim on the model kept the worse code
=====================================

The first cut of the production trim on the model ramped the input across
mid-scale in steps of 1/16 LSB and took the widths of codes 511 and 512 as
hit counts times the step. In tests/test_trim_on_model.py, with trim steps of
falling sign and the zero crossing just past codes 1 and 33, it kept a code
with 0.336 mV left where its neighbour had 0.21 mV.

The cause is the width resolution. Each width is quantised to 61 µV, and the
estimate α·(W512 - W511)/2 then carries up to 0.12 mV. With 70 µV of
comparator noise the neighbour's true 0.21 mV read as 0.367 mV, over half the
0.6 mV step, so the trim moved to a code whose estimate (-0.245 mV) looked
smaller.

The model now ramps in steps of 1/64 LSB, which costs four times the
conversions (about 770 a code, a fraction of a second in Icarus), and every
case of the test keeps the best code to within 0.1 mV. A tester ramp with the
same 1/16 LSB steps would make the same choice, so the datasheet gives 1/64 LSB
as the step of its trim procedure.
