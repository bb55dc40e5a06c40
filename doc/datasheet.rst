lift-charge datasheet
=====================

lift-charge is a 10-bit differential SAR analog-to-digital converter hard
macro on IHP SG13G2, built from sg13_lv devices for duty-cycled sensor front
ends. It converts 1.0 V peak-to-peak at 250 kS/s from one 1.08 to 1.32 V
supply and a 1.0 V reference, and draws under 5 µA while converting. The DAC
is precharged to the reference once per conversion and then shared onto the
held input (charge sharing), so the reference sees the same small charge
every conversion and needs no fast buffer.

The price of charge sharing is that comparator offset is not scaled by the
DAC. It turns into a missing-code or wide-code step at mid-scale, so the
comparator has a 6-bit offset trim on pins. Each part is trimmed once in
production by the procedure below, and the code is then held on TRIM[5:0].

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSS
     - supply
     - analog supply 1.08 to 1.32 V, and ground
   * - VDDD
     - supply
     - logic supply, same range
   * - VREF
     - input
     - 1.0 V reference, drawn during precharge only (4 µs period: 1.3 µA mean at 250 kS/s)
   * - INP, INN
     - analog input
     - differential input, ±0.5 V around a 0.5 V common mode, which the source must supply
   * - CLK
     - input
     - 16 × the sample rate (4 MHz at 250 kS/s)
   * - RST_N
     - input
     - asynchronous reset, active low
   * - PD
     - input
     - power-down, active high
   * - TRIM[5:0]
     - input
     - comparator offset trim, offset binary, neutral between 011111 and 100000
   * - CODE[9:0]
     - output
     - offset binary result, valid while DONE is high
   * - DONE
     - output
     - high for one CLK cycle when CODE is loaded

Operation
---------

One conversion takes 16 CLK cycles. The inputs are tracked for the first four
cycles and sampled on the falling CLK edge that ends cycle 3. Ten decisions
follow, one a cycle, and CODE is loaded and DONE pulsed in cycles 14 and 15.
CODE is 512 at a differential input just above the converter's transfer
offset, and one code is 0.978 mV (VREF/1022).

PD passes a two-flop synchroniser on falling CLK edges. PD high opens every
switch and holds the comparator in reset on the third falling CLK edge after
PD rises, so CLK must keep running until then. Tracking for the first
conversion starts on the third falling CLK edge after PD falls, and its code
arrives 17 to 18 CLK cycles after PD falls, at most 1.125 conversion
periods. RST_N may be asserted at any time. The converter then finishes no
conversion and starts again from cycle 0 once RST_N and PD are low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VREF
     -
     - 1.0 V
     -
   * - Input common mode
     -
     - 0.5 V
     -
   * - Junction temperature
     - -20 C
     - 27 C
     - 85 C
   * - CLK
     -
     - 4 MHz
     - 8 MHz
   * - Source impedance of INP, INN, VREF (as simulated)
     -
     - 100 Ω
     -

Characteristics
---------------

The table gives every figure at the three sign-off corners: tt (typical, 1.2
V, 27 C), ss_cold (slow, 1.08 V, -20 C) and ff_hot (fast, 1.32 V, 85 C). The
source column says where a figure comes from. "Transistors" means a
simulation of the track-and-hold and DAC schematics with estimated wire
loads, the comparator's extracted layout (capacitance only) and the logic
through its Verilator model. "Model" means the real-number model of the
converter, whose parameters come from block runs on the same transistors at
the same corner and sample. The comparator's noise enters the model as an
estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. Rows with samples are fixed-seed mismatch
runs, and the figure given is the worst sample.

Figures marked CI come from the sign-off run in a clean clone of commit
c7ca55f (``make setup all``, then ``signoff run signoff/lift_charge.toml``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Specification
     - Source
     - Bench, run
   * - Resolution
     -
     - 10 bit
     -
     -
     -
     -
   * - ENOB, 95% full-scale sine near Nyquist, 250 kS/s, 2^14-point FFT, after trim
     - 9.728 bit
     - 9.827 bit
     - 9.847 bit
     - ≥ 8.8 bit
     - model, 3 samples
     - model_enob, CI
   * - ENOB as above at 500 kS/s (stretch)
     - 9.109 bit
     - 9.828 bit
     - 9.846 bit
     - ≥ 8.8 bit
     - model, 3 samples
     - model_enob, CI
   * - Transfer offset at TRIM 110000, model against transistors
     - 0.4500 LSB
     - 0.5125 LSB
     - 0.5750 LSB
     - within 1 LSB
     - model and transistors
     - offset_agreement, CI
   * - Largest distance of 8 DC codes from the best-fit line
     - 0.310 LSB
     - 0.310 LSB
     - 0.429 LSB
     - ≤ 2 LSB
     - transistors
     - dc_linearity, CI
   * - Gain
     - 1021.1 codes/V
     - 1023.0 codes/V
     - 1025.2 codes/V
     - 1022 ± 1%
     - transistors
     - dc_linearity, CI
   * - DNL of codes 511 and 512 after the production trim, 2 samples
     - 0.055 LSB
     - 0.220 LSB
     - 0.416 LSB
     - ≤ 0.5 LSB
     - transistors
     - msb_dnl, CI
   * - Comparator offset after trim, 8 samples
     -
     - 0.27 mV
     - 0.27 mV
     - ≤ 0.5 mV
     - transistors
     - comparator_trim, CI
   * - Trim range each way, 8 samples
     - 15.2 mV
     - 17.8 mV
     - 20.1 mV
     - ≥ 15 mV
     - transistors
     - comparator_trim, CI
   * - Largest trim step
     - 0.527 mV
     - 0.596 mV
     - 0.693 mV
     - ≤ 0.7 mV (own row)
     - transistors
     - comparator_trip, CI
   * - Comparator input-referred noise, estimate from .noise
     - 0.040 mV rms
     - 0.052 mV rms
     - 0.070 mV rms
     - ≤ 0.3 mV rms
     - transistors
     - comparator_noise, CI
   * - Comparator decision at 0.1 mV overdrive
     - 9.6 ns
     - 12.0 ns
     - 17.2 ns
     - ≤ 20 ns (own row)
     - transistors
     - comparator_trip, CI
   * - Sampled error of a near-Nyquist full-scale sine
     - 0.008 LSB rms
     - 0.008 LSB rms
     - 0.136 LSB rms
     - ≤ 0.3 LSB rms (own row)
     - transistors
     - track_hold_sine, CI
   * - First valid code after PD falls, PD falling 25 ns before a falling CLK edge
     - 1.069 periods
     - 1.069 periods
     - 1.069 periods
     - ≤ 2 periods
     - transistors
     - wake, CI
   * - VDDA plus VREF current at 250 kS/s
     -
     - 4.64 µA
     -
     - ≤ 10 µA
     - transistors
     - supply_current (tt only), CI
   * - VDDA plus VREF current in power-down, PD high from power-up, CLK running (stretch)
     -
     -
     - 99.52 nA
     - ≤ 100 nA
     - transistors
     - powerdown (ff_hot only), CI
   * - Logic checks failed in its testbench, outputs unknown after reset
     -
     - 0, 0
     -
     - 0, 0
     - logic in Icarus
     - logic_bench, CI
   * - Logic after the OpenROAD flow at 8 MHz with a 5% derate: route violations, worst setup and hold slack over the slow and fast corners
     -
     - 0, 11.63 ns, 0.123 ns
     -
     - 0, ≥ 0, ≥ 0
     - routed logic
     - logic_flow, CI

The comparator's offset before trim has a sigma of 0.95 mV over 8 samples,
well inside the trim range. The offset at the corner with the code trimmed
at 27 C stays under 0.49 mV (comparator_trim, CI).

Production trim
---------------

The trim needs only the pins. It is run at 27 C with the part powered and
clocked at 250 kS/s.

1. With INP and INN shorted at 0.5 V, convert once at TRIM = 0 and once at
   TRIM = 63 and read CODE[9]. The two must differ, or the offset lies
   outside the trim range and the part is rejected. Bisect TRIM between them
   for the pair of neighbouring codes where CODE[9] changes (six
   conversions), and start from the lower one.
2. At that code, ramp the differential input slowly across mid-scale
   (steps of 1/64 LSB or finer, from 6 LSB below to 6 LSB above) and count
   the hits of codes 511 and 512. Their widths W511 and W512 give the offset
   estimate E = α·(W512 - W511)/2 with α = 2. If one of the two codes is
   missing, E = α·(W - 1 LSB) with the sign of the code that is present.
3. If \|E\| is larger than half the trim step (0.3 mV), move to the
   neighbouring code in the direction that E points to, measure E there, and
   keep the move only if the new \|E\| is smaller. Repeat until no move is
   kept.
4. Program the kept code on TRIM[5:0].

Because both widths carry the same capacitor mismatch of the MSB, the
difference cancels it, and a small offset is seen even when no code is
missing. The procedure is trim/procedure.py, and the sign-off runs it on the
transistors (msb_dnl) and on the model (model_enob).

Plots
-----

The plots are made by doc/plots.py (``make plots`` after a sign-off run).
The ones below were made from the sign-off run of commit c7ca55f named above:
the model parameters of model_enob at tt, sample 1, and comparator_trip at
each corner without mismatch.

.. figure:: spectrum_250k.png

   Spectrum of the model at 250 kS/s, 2^14 points, with the parameters of
   the block runs at tt (sample 1) and the code of the model's production
   trim.

.. figure:: dnl_inl.png

   DNL and INL over all codes from a ramp of 1/16 LSB steps on the model,
   same parameters and trim code. The INL pattern is the sample's capacitor
   mismatch, and the comparator's noise spreads each code's hits.

.. figure:: enob_vs_offset.png

   ENOB against comparator offset at α = 2, from the closed form
   (lift_charge/enob_closed_form.py) beside the model's FFT ENOB with ideal
   blocks and no noise. An untrimmed offset of 16 mV costs about 0.9 bit.

.. figure:: trim_offset.png

   Comparator offset against TRIM at tt, ss_cold and ff_hot on the
   transistors (comparator_trip).

.. figure:: comparator_layout.png

   Layout of the comparator and its trim banks (layout/comparator.tcl).

Known limits
------------

The power-down current from VDDA plus VREF is 99.52 nA at ff_hot, inside the
stretch goal of 100 nA by less than 0.5 nA, and was simulated without
mismatch. About two thirds of it is the comparator's leakage (Power-down
current, section By block).

The comparator's noise in the model is an estimate from .noise at the latch's
balanced point, integrated over its integration window, and not a
simulation of the clocked circuit.

At TRIM 110000 the transistors' transfer offset is 0.44 to 0.56 mV below the
model's at every corner, inside the 1 LSB that the specification allows. The
search on the transistors resolves 1/8 LSB, and the cause of the common part
was not looked for in these runs. A charge that the sharing switches inject
whatever the polarity would do it, because the DAC's block runs use one
polarity pattern and fold such a charge into the capacitors' weights.

The model's track-and-hold is a fit of offset, gain, a cubic term and an
input-dependent delay to a near-Nyquist sine on the transistors. At ss_cold
the fit leaves 0.11 mV rms (250 kS/s) and 0.22 mV rms (500 kS/s) of the
sampled error out of the model. The DAC's sharing runs hold the comparator in
reset, so its kickback is not in the DAC weights, and hold droop and
unsettled sharing end up in the weight of the smallest capacitor.

Runs at the crossings of the operating range (doc/crossings.rst) found two
cases outside the sign-off corners that miss a row:

* slow transistors with fast passives at -20 C: the trim range is 14.1 mV
  each way against 15 mV,
* fast transistors with slow passives at 85 C: the largest trim step is
  0.732 mV against 0.7 mV.

The flow does not time CLKC, the gated comparator clock (CLK AND the decision
enable), because no clock-gating check is inferred on its gate. The enable
comes from a register on the falling CLK edge, so it changes only while CLK is
low, but no check in the logic testbench or the flow confirms that it stays
glitch-free.
