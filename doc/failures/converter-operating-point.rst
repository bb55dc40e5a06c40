Converter operating point with floating DAC plates
==================================================

The first whole-converter decks started their transient from an operating
point. In power-down every switch of the DAC is open, so the plates of all
nine capacitors float, and the operating point did not converge. ngspice then
goes on from a transient operating point of its own, which leaves latches
wherever they happen to settle.

Every whole-converter deck and the converter session of the trim now start
with ``uic``. The supplies and the reference step up at t = 0 through their
source resistors, reset is held for the first 0.6 us and power-down is
asserted, so the logic and the DAC start from a known state before the first
conversion.
