Sign-off run past CI's two hours
================================

The landing of the model, logic and fault benches (commit 7883348) did not
land: CI stopped the run at its limit of 7200 s. In a clean-clone run of
commit bae8359 on this machine the converter's spec items took 5548 s, and
the planted faults then ran for about 1700 s more before the session ended
with them still going.

Two things added up. The whole-converter searches (msb_dnl with 30 to 42.4
conversions a sample, offset_agreement with 11 to 16 a corner) cost about
100 CPU-seconds a conversion and filled the cores for over an hour. Then
signoff gives each planted fault an equal share of the cores, two of eight
with three faults, and the DAC unit fault reruns model_enob at all nine
corner-samples. Each of those runs spent about 417 s on its block decks one
after the other, so the fault alone took about 2000 s of wall time.

The converter session now runs the transistors at trtol 7 and repeats a
stalled trial at trtol 1 (CPU budget, attempt 4). msb_dnl predicts the
brackets of T511 and T513 from what it has already measured, and
offset_agreement brackets its transitions by one LSB each way, which stops
the widening of its old half-LSB brackets. The model's block decks run side
by side, so a block run takes as long as its longest deck.
