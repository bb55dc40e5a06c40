Design review
=============

The plan was given to reviewers with only the requirements and the plan, and
each of them reported faults shown by a worked case. The plan was fixed as
listed below before design work started. A second reading of the plan and the
specification added the cases I1 and I2, which we checked against the design
and the code as it now stands. After the first whole-converter cut, its
verification plan and CPU budget were read again by one reviewer, which gave
the cases V1 to V8 in the second table. When the specification stood, the work
that goes beyond it (every block drawn, the whole supply and temperature
range, room in CI) was read by one reviewer with the landed design, which gave
the cases W1 to W5 in the third table.

The last column names the test or run that covers each case. Where that test
does not exist yet, it says "later" and the case stands on the pending list of
the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the common mode at VDDA/2 and a strong-inversion input pair, I/gm
       moves about 3x between ss_cold and ff_hot, so no 6-bit trim reaches
       15 mV at ss_cold and still steps finer than 1 mV at ff_hot.
     - serious
     - Common mode fixed at VREF/2. The input pair runs in weak inversion from a
       current-limited tail. Two banks driven by TRIM and its complement keep
       the total capacitance constant and the steps uniform.
     - comparator_trim (rows trim_range and comparator_offset_trimmed) at three
       corners with eight mismatch samples; comparator_trip (own row
       trim_carry_step) at three corners; comparator_trip at the crossings
       (make crossings).
   * - R2
     - POL and CONNECT of one capacitor change on the same edge. A polarity
       50 ps late moves 2.4 fC the wrong way on the MSB (0.75 LSB above
       mid-scale), and a plate that floats alone reaches V_P + 1.0 V.
     - serious
     - The DAC driver closes each sharing switch at least 1 ns after its
       polarity has settled, break-before-make, both plate switches of a
       capacitor from one driver. The logic never changes POL while CONNECT is
       high.
     - dac_order bench (order margin, overlap and plate excursion); msb_dnl;
       the logic_bench assertion that POL[k] never changes while CONNECT[k] is
       high, on every k for the whole bench.
   * - R3
     - A trim from one code's DNL leaves 2ε - q on the other code, and a
       straight-line code pick leaves up to 1.1 mV at 12 mV of offset.
     - serious
     - Vos = α·VLSB·(DNL512 - DNL511)/2, then the predicted code and its
       neighbours, keeping the best. Unit capacitors of 2.5 × 2.5 µm.
     - tests/test_trim.py on synthetic charge-sharing transfer curves, offsets
       of both signs, 1.5 mV and 12 mV, at α 2 and 3, and tests/test_searches.py
       through the transition searches of msb_dnl. msb_dnl runs the production
       trim on the transistors in the sign-off run, and model_enob runs it on
       the model. tests/test_trim_on_model.py runs it on the model across the
       trim range with steps of both signs.
   * - R4
     - The CPU plan summed to 180 to 280 CPU-minutes with faults, against 150.
     - serious
     - Searches inside one ngspice process, points from power-down, MSB-only
       runs for T512, the CPU of one conversion measured first and the plan
       re-budgeted from it.
     - The CPU budget document, with the measured conversion and the whole
       CI run. One conversion costs about 91 CPU-seconds in the plain decks
       (dc_linearity at tt) and about 75 in the converter session of the
       searches, which runs at trtol 7. That is still over the plan, so the
       figure stands on the pending list.
   * - R5
     - At ss_cold near 0.54 V both devices of the transmission gate are below
       threshold, so a near-Nyquist sine sees a signal-dependent time constant
       that DC rows do not show.
     - serious
     - Gates sized at ss_cold mid-rail. The model takes the sampled error of
       the track-and-hold from a block run at each corner.
     - track_hold_sine and track_hold_step benches; model_enob, whose
       track-and-hold takes its offset, gain, cubic term and input-dependent
       delay from a near-Nyquist sine on the transistors at each corner.
   * - R6
     - A transfer offset from TRIM 011111 (about +15 mV) puts the top
       transition outside the input range.
     - minor
     - Transfer offset as the midpoint of T65 and T959 at a code of about
       +10 mV.
     - offset_agreement at TRIM 110000 at three corners.
   * - R7
     - At 500 kS/s the sharing gets 62.5 ns; switches sized for 125 ns leave
       about 8 LSB at the second decision, which a model with comparator delay
       alone would hide.
     - minor
     - Settling budgeted at 8 MHz, and the model takes each capacitor's settled
       weight at each rate.
     - dac_settle prints the settling at 62.5 ns; dc_linearity at 8 MHz at
       ss_cold in the crossing runs; model_enob at 500 kS/s (stretch row),
       with the DAC weights measured at 8 MHz.
   * - R8
     - The range was written as VREF/α, which read as peak-to-peak gives α = 1.
     - minor
     - Written as ±VREF/α, 1.0 V peak-to-peak.
     - none needed
   * - R9
     - The comparator line of the power budget was 0.6 µA where ten decisions
       of 0.9 pC give 2.3 µA.
     - minor
     - Budget corrected.
     - supply_current
   * - I1
     - Beyond α·VLSB of offset one of codes 511 and 512 is missing, so the
       averaged estimate reads Vos/2 + 1 LSB. At +12 LSB with 0.5 LSB steps the
       line through codes 16 and 48 points at code 4, and measuring codes 3 to
       5 keeps 5 with -1.25 LSB left.
     - serious
     - Where one code is missing, the offset comes from the width of the other
       code alone. After the prediction the trim walks towards the smaller
       estimate until both neighbours give larger ones.
     - tests/test_trim.py, the +12 LSB case itself and offsets across the whole
       trim range, for the production trim that now starts from the CODE9
       threshold, and tests/test_trim_on_model.py on the model.
   * - I2
     - A part is trimmed once, but a fresh trim at -20 C and 85 C hides the
       drift of a threshold offset against a correction that follows kT/q
       (10 mV trimmed at 27 C leaves 1.9 mV at 85 C).
     - serious
     - msb_dnl trims at 27 C and holds that code at the corner's temperature.
       The input pair is sized for about 1 mV of untrimmed spread, and
       comparator_trim reports the drift from a 27 C trim.
     - comparator_trim (offset_drift_from_27c_trim); msb_dnl in the sign-off
       run, which trims at 27 C and measures the kept code at each corner's
       temperature. The narrow codes that made it miss at ff_hot came from a
       light MSB, fixed in cs_dac (note on narrow codes beside the MSB
       transition).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The CPU budget left out build and tests, priced a conversion at an
       unmeasured 45 s and gave too little to the faults, so one msb_dnl
       sample at the measured 77 to 89 s passed its 25-minute cap.
     - serious
     - Every CI item priced from a measured run with a quarter of margin, and
       the conversion priced at its measured cost until a faster deck keeps
       T511, T512 and T513 within 1/32 LSB.
     - The CPU budget document, with the command of each run and the whole
       clean-clone CI run.
   * - V2
     - A CI code taken from the CODE9 threshold alone is not the production
       code. At ss_cold a first decision 50 µV below the later ones picks the
       neighbour, which after the drift to -20 C reads 0.55 LSB where the CI
       row would read 0.32.
     - serious
     - msb_dnl runs the production trim itself: the threshold, then the DNL
       estimate and a move to the neighbour while the estimate is over half
       the local step, each move confirmed by the new code's own estimate.
     - msb_dnl in the sign-off run, 2 samples at three corners; the
       production trim's tests with a first decision shifted by 0.35 mV.
   * - V3
     - At tt the threshold code fails a recorded sample that the full trim
       passes (0.66 or 0.72 LSB against 0.42).
     - serious
     - As V2.
     - msb_dnl; comparator_memory; the long reference trim of make msb-dnl.
   * - V4
     - The gain target was 1024 codes per volt, where 511 units at α = 2 give
       1022.
     - minor
     - Target 1022 codes per volt.
     - own row converter_gain on dc_linearity at every corner.
   * - V5
     - The kit scales only the area term of cap_cmim, so α moves -0.43% at
       ff_hot and +0.36% at ss_cold, not within 0.2%.
     - minor
     - C_TH trimmed so that tt sits midway between the corners, with 1% on
       the slope row.
     - own row converter_gain at every corner.
   * - V6
     - msb_dnl divided the code widths by the ideal LSB, which at 1004 codes
       per volt adds 0.036 LSB to DNL511 + DNL512.
     - minor
     - Widths divided by the converter's own code width at the corner, from
       two conversions at -0.45 V and +0.45 V.
     - tests/test_searches.py (code width at two gains, a stuck converter).
   * - V7
     - dac_weights and msb_dnl see the same capacitor mismatch only if the
       kit's draws come in the same order.
     - minor
     - dac_weights instantiates track_hold and then cs_dac first, and prints
       one capacitor's drawn value.
     - dac_weights with two samples, beside the value that msb_dnl prints.
   * - V8
     - The comparator benches reset for 140 ns of a 200 ns period, longer
       than the converter's 125 ns at 4 MHz and 62.5 ns at 8 MHz, so a memory
       bench on that fixture would read low.
     - minor
     - comparator_memory runs at the converter's clocks.
     - comparator_memory at three corners, 4 and 8 MHz.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A drawn DAC whose bits each run their own strap to a switch row on one
       side. A plate's parasitic adds about half its capacitance to the bit's
       shared charge, so 50 um of unscaled strap (about 3 fF) moves the MSB by
       about -1.2 LSB.
     - serious
     - Each bit's plate wiring scales with its units or is balanced with
       dummy wiring, C0 to C3 sit beside their switches, and what the
       extraction still shows is nulled with a fraction of a unit on C8.
       dac_weights prints every bit's weight error.
     - Later: dac_weights and dac_msb_weight on the extracted DAC, in the work
       that draws the DAC and the track-and-hold.
   * - W2
     - The CI target of 35 minutes on 8 cores. The longest msb_dnl sample was
       one ngspice process of 36 conversions, 45 minutes, and a raised trtol
       in a plain deck stalled a run that signoff then voids.
     - serious
     - Every converter trial runs in an ngspice of its own, so the T511 and
       T513 searches of a trim step and the code width run side by side, and
       dc_linearity converts its eight inputs side by side. The searches run
       at trtol 12, which kept T511, T512 and T513 within 1/32 LSB; the plain
       benches keep trtol 1, because trtol 7 and 12 moved a code of
       dc_linearity. A stalled trial runs again at trtol 1 in a fresh process.
       The block runs of the model and comparator_trim take fewer trials.
     - The CPU budget document: the clean-clone CI run's CPU, wall time and
       longest process, and the acceptance runs of each setting. What is
       still over the target stands on the pending list.
   * - W3
     - A background calibration that counts codes 511 and 512 chases a
       resting input that sits inside one of them, and the offset alternates
       between windows.
     - serious
     - Codes 511 and 512 are counted only inside runs of conversions that go
       straight from 510 to 513 or back, with a dead band, and the counts are
       kept through power-down.
     - Later: a model run with a resting baseline and a crossing pulse, and
       one with a sine, in the work that builds the calibration.
   * - W4
     - signoff renumbers an extracted cell's devices, so benches that read a
       drawn unit by instance name fail on a drawn DAC, LVS of the whole macro
       cannot match a top level that holds the logic as a d_cosim instance,
       and the top-level straps of P and N reach no simulation.
     - serious
     - Drawn units read from the extracted netlist; the macro's LVS against a
       structural top netlist written from the routed logic; the extracted
       top-level straps in the converter decks.
     - Later: dac_weights, msb_dnl and model_enob on the extracted DAC in the
       work that draws it, and the macro's LVS in the work that assembles it.
   * - W5
     - At ff, 1.08 V and 85 C the waiting capacitors' pmos sharing switches
       and the top-plate precharge pmos are held off by only 80 mV, leak into
       P and N, and make the MSB 0.49 LSB heavy.
     - serious
     - Both the sharing pmos and the precharge pmos are made to leak less at
       that corner, the precharge pmos staying at W_MIN per unit, with the
       settling checked at ss_cold.
     - Own row dac_msb_weight_low_supply (dac_weights at ff_hot with both
       supplies at 1.08 V) in the sign-off run; dac_settle at ss_cold;
       dc_linearity once at ff_hot_low, recorded with the crossings.
