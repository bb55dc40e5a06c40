Comparator layout
=================

The comparator and its two trim banks are drawn by one Magic script from the
kit's device generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim, each device
in its own guard ring). ``make layout`` runs it and writes
build/layout/comparator.gds, which every bench then simulates in extracted
form. Nothing drawn is committed.

.. image:: comparator_layout.png

Floorplan
---------

The devices stand in one row, mirrored about the centre line. Everything on
Di+ is on the left and its Di- twin sits at the same distance on the right,
flipped, so the two halves see the same wiring. From the centre outwards each
half holds the clock buffers (the tail on the left, a gap of its width on the
right), the latch and its reset devices, the set or clear inverter, the trim
bank, the NOR of the SR latch, the output buffer and the trim code buffers.

The input pair is the block in the middle. Each side (w=80u, l=0.4u, ng=8)
is split in four pieces of two 10 um fingers, placed ABBA in the lower row
and BAAB in the upper row with a dummy at each row end, so both sides share
one centroid. The drain of a piece is its inner strip and the tail its outer
strips, and the strips reach Metal2 only at the end next to the channel.

Each bank capacitor sits above its switch and reset devices, and a Metal5
bar joins their drains to the bottom plate. C_int sits beyond the bank. A
TopMetal1 strap joins the top plates of one side and drops to Metal5 in a gap
between the set or clear inverter and the bank. A MIM under 1.6 um on a side gets one
Vmim from the script, because the generator leaves it without one.

Routing
-------

Every terminal gets a straight vertical stub down to its net's track: gates
and bulk on Metal3, sources and drains on Metal5, so that the two kinds never
meet. Tracks are Metal4 and run across a channel under the row, one net to a
track segment, in the order listed in the script. The input pair has its own
channel between its rows, and risers beside the pair carry Di, the inputs,
the tail and ground down to the main channel. The script stops with an
error if two nets on one track overlap.

The latch nodes run between static trim code lines with a free track on
either side, and Di has a free track on either side. A clock or SR latch line
next to a latch node offsets the comparator by several mV (see the failure
note on routing beside the latch nodes).

Ports are labelled on their Metal4 track in the top cell, and dip, din and
tail are labelled as well so that benches can probe them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Track
   * - INP, INN
     - one track, INP on the left half and INN on the right
   * - CLKC
     - left of the pair, next to the clock buffers
   * - OUTP, OUTN
     - at the output buffers of each half
   * - TRIM0 to TRIM5
     - one track each, at the trim code buffers on the right
   * - VDDA, VSS
     - full width, VSS lowest in the channel

Generator hazards
-----------------

A device narrower than 0.58 um with l under 0.42 um is drawn with
``gate_to_polycont 0.37``, because at the generator's own spacing its gate
via lands within 0.22 um of the source and drain vias (V1.b). Source and
drain strips under 1 um are grown outwards to the minimum Metal1 and Metal2
area, and the unused gate contact is grown on Metal2 for the same reason.

The sizes in the table at the top of the script must follow the schematic.
A capacitor or device of the wrong size fails LVS, which compares sizes
within 1%.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC, LVS, extraction, noise at three corners, planted fault
     - ``signoff run signoff/comparator.toml``
     - SIGNOFF PASS, 105 devices and 13 ports match, 14752 um², noise
       0.052, 0.040 and 0.070 mV rms at tt, ss_cold and ff_hot
   * - LU.b and the space beside a wide line, our own measure
     - ``make layout-rules``
     - 0 and 0 violations
   * - quick LVS while drawing
     - ``signoff extract signoff/comparator.toml comparator``
     - writes build/extracted/comparator.spice

The planted layout fault (the smallest capacitor's Vmim left out) floats C0
of both banks, and LVS catches it.

Results on the extracted netlist
--------------------------------

Every bench of the converter's configuration simulates the extracted
comparator. The trim banks were sized against it (see the failure note on
the trim range of the extracted comparator), and comparator_trip gives, with
the schematic of the same sizes beside it at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Bench and corner
   * - input-referred noise
     - 0.052 / 0.040 / 0.070 mV rms
     - 0.060 mV rms at tt
     - comparator_noise, tt / ss_cold / ff_hot
   * - decision at 0.1 mV overdrive
     - 12.0 / 17.2 / 9.6 ns
     - 8.3 ns at tt
     - comparator_trip, tt / ss_cold / ff_hot
   * - trim range each way from the neutral point
     - 17.8 / 15.2 / 20.2 mV
     -
     - comparator_trip, tt / ss_cold / ff_hot
   * - largest trim step
     - 0.596 / 0.527 / 0.693 mV
     -
     - comparator_trip, tt / ss_cold / ff_hot
   * - charge per decision
     - 1.32 pC
     - 0.86 pC
     - comparator_trip, tt

The extracted figures come from ``signoff sim signoff/lift_charge.toml BENCH
--corner C`` and ``signoff run signoff/comparator.toml``. The schematic's
decision and charge are from the same bench with ``--schematic`` before the
banks were resized, and its noise is the figure of the first cut. Di, the
clock and the tail carry far more wiring than the schematic assumed (43 fF
on Di against 3 fF), which costs decision time and charge per decision.
