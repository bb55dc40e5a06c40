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

PD high opens every switch and holds the comparator in reset within two CLK
edges. The first conversion starts on the CLK edge after PD falls, and its
code arrives within 1.1 conversion periods. RST_N may be asserted at any time.
The converter then finishes no conversion and starts again from cycle 0 once
RST_N and PD are low.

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

RESULTS_TABLE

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

PLOTS_SECTION

Known limits
------------

LIMITS_SECTION
