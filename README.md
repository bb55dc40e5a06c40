# lift-charge

lift-charge is a 10-bit differential charge-sharing SAR ADC hard macro on IHP
SG13G2, built from sg13_lv devices for a duty-cycled medical wearable. It
converts 1.0 V peak-to-peak at 250 kS/s from a 1.08 to 1.32 V supply over
-20 to 85 C, with a 1.0 V reference and a 4 MHz clock from outside. The DAC is
precharged to the reference once per conversion and then shared onto the held
input, so the reference charge is the same for every code. Comparator offset is
not scaled by such a DAC and turns into nonlinearity at the MSB transition, so
the comparator carries a 6-bit offset trim on pins, set once in production.

```
          track_hold                 cs_dac                    comparator
 INP ──TG──┬── P ──────────────┬──────────────────────┬────── INP  StrongARM, weak-inversion pair
           C_TH                │ 9 floating cap_cmim   │           6-bit banks on Di+ (TRIM)
 INN ──TG──┬── N ──────────────┤ capacitors, 2.5 um    ├────── INN  and Di- (complement)
           C_TH                │ units, precharged     │            │ OUTP, OUTN
            │                  │ to VREF, shared with  │            │
            │ TRACK            │ the decided polarity  │ CLKC       │
            │                  │ PRE, CON[8:0],        │            │
            │                  │ POL[8:0]              │            │
           sar_logic (SystemVerilog, Verilator model through d_cosim) ◄┘
            │
   CLK, RST_N, PD  ──►          ──►  CODE[9:0], DONE
```

One conversion is 16 clock cycles: four of tracking and precharge, ten
decisions, and two to load CODE and pulse DONE. Power-down (PD high) opens every
switch and holds the comparator in reset, and the first code after PD falls
arrives within 1.1 conversion periods.

The design has no static bias, no feedback amplifier and no self-biased
block: the comparator's tail is a transistor gated by its clock. The
specification's rows on the stability of feedback amplifiers and the
start-up of self-biased blocks therefore have nothing to apply to.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSS | supply | analog supply 1.08 to 1.32 V, and ground |
| VDDD | supply | logic supply, same range |
| VREF | input | 1.0 V reference, drawn during precharge only |
| INP, INN | analog input | ±0.5 V differential around a 0.5 V common mode |
| CLK | input | 16 × the sample rate |
| RST_N | input | asynchronous reset, active low |
| PD | input | power-down, active high |
| TRIM[5:0] | input | comparator trim, offset binary, neutral between 011111 and 100000 |
| CODE[9:0] | output | offset binary result, valid while DONE is high |
| DONE | output | one clock cycle high when CODE is loaded |

## Results

The comparator is drawn (layout/comparator.tcl), and every bench below
simulates its extracted netlist. The track-and-hold and the DAC are
simulated from their schematics, with the kit's sg13_lv models, the kit's
standard cells at the logic boundary and estimated wire loads, and the logic
runs through d_cosim. Nothing here comes from a model yet. Each figure was
printed by the sign-off run of `.ci/run` in a clean clone of commit
FINAL_COMMIT (`signoff run signoff/lift_charge.toml`, and
`signoff run signoff/comparator.toml` for the comparator alone), with the
bench and corner named in its row. Rows with samples are fixed-seed mismatch
runs.

| figure | specification | result | bench | corner |
|---|---|---|---|---|
RESULTS_TABLE

The eight DC codes rise 1021.4 codes per volt at tt, 1023.9 at ss_cold and
1016.7 at ff_hot against the 1022 of 511 units at α = 2 (own row within 1%),
after C_TH was trimmed so that tt lies between the two.

The rows that are not met yet, and the parts of the specification that are
not built yet, are listed in `signoff/pending` with their best figure and
reason, and CI prints that list. The crossing runs outside CI (`make
crossings`, doc/crossings.rst) found three cases that miss a row, and they
stand on that list too.

## Getting started

The machine needs ngspice 45 with its Verilator code model (`vlnggen`),
Verilator, g++, make, Python 3.11 with pip, the IHP SG13G2 kit under
`$PDK_ROOT` and the sign-off command `signoff` on the path. Two commands do
everything from a fresh clone:

```
make convert    # Python packages, the logic model, then the converter at tt: codes of eight DC inputs
make test       # Python packages, the logic model, the lint of the RTL and the tests of the measurement code
```

`make convert` runs the whole converter in ngspice for 57.5 µs of simulated
time, which takes about 12 CPU-minutes. `make layout` draws the comparator
(part of `make all`), `make layout-rules` runs our own checks of the kit's
rules LU.b and the space beside a wide line on it, and `make crossings` runs
the crossing cases.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which is
installed with the tools and is not part of the project. `make signoff` runs
`signoff run signoff/lift_charge.toml`, which runs every bench at the
typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row
asks for it, and holds every figure to the specification. Only SIGNOFF PASS on
its last line is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, and that is the state of the design today.

`.ci/run` installs what CI needs, runs `make test` and `signoff run` on every
configuration in signoff/ (the converter's, of kind models, and the drawn
comparator's, of kind analog), and prints `signoff/pending`.

The production trim on the transistors (the row msb_dnl_trimmed) runs in the
sign-off run, two samples at each corner, and sets its wall time at about an
hour. `make msb-dnl` runs a longer reference trim, which also measures both
neighbours of the kept code, outside CI.

## Contents

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block and the top level sar_adc; track_hold, comparator and sar_adc are hand-written, and cs_dac is typed out by its generator cells/gen_cs_dac.py, committed beside it |
| layout/ | the Magic script that draws the comparator, our own checks of two kit rules, and the script of the layout picture |
| rtl/ | conversion control in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks of the blocks and of the whole converter |
| lift_charge/ | measurement code of the benches and the command benches |
| trim/ | the production trim procedure |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| runs/ | configuration of the long runs outside CI |
| tests/ | tests of the measurement, trim and rule-check code; planted faults under tests/faults/ |
| doc/ | the design review table, the CPU budget, the comparator layout, the power-down breakdown, the crossing runs and notes on design failures |
