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

Every figure below comes from the schematic (transistors of the kit's
sg13_lv models, the kit's standard cells at the logic boundary, estimated wire
loads). Each was printed by `signoff sim signoff/lift_charge.toml BENCH
--corner CORNER`, run from the project's root with the bench and corner
named in its row. Rows with samples are fixed-seed mismatch runs. Nothing
here comes from an extracted layout or from a model yet.

| figure | specification | result | bench | corner |
|---|---|---|---|---|
| codes for -450 to +450 mV in steps of 128.6 mV | | 59, 188, 317, 446, 576, 705, 834, 963 | dc_linearity | tt |
| largest distance from the best-fit line (convert_tt, dc_linearity) | ≤ 2 LSB | 0.405 / 0.31 / 0.821 LSB | dc_linearity | tt / ss_cold / ff_hot |
| first valid code after power-down | ≤ 2 periods | 1.069 periods at each corner | wake | tt / ss_cold / ff_hot |
| VDDA plus VREF current at 250 kS/s | ≤ 10 µA | 3.64 µA (VDDA 2.38, VREF 1.26) | supply_current | tt |
| power-down current (stretch) | ≤ 100 nA | 230 nA, not met | powerdown | ff_hot |
| comparator offset after trim, 8 samples | ≤ 0.5 mV | at most 0.29 / 0.21 / 0.32 mV | comparator_trim | tt / ss_cold / ff_hot |
| trim range, 8 samples | ≥ 15 mV | at least 19.4 / 16.4 / 22.2 mV | comparator_trim | tt / ss_cold / ff_hot |
| comparator offset before trim, sigma of 8 samples | reported | 1.01 / 1.02 / 1.03 mV | comparator_trim | tt / ss_cold / ff_hot |
| offset at the corner with the code trimmed at 27 C, 8 samples | reported | at most 0.29 / 0.46 / 0.32 mV | comparator_trim | tt / ss_cold / ff_hot |
| comparator input-referred noise, estimated from .noise | ≤ 0.3 mV rms | 0.060 / 0.045 / 0.081 mV rms | comparator_noise | tt / ss_cold / ff_hot |
| comparator decision at 0.1 mV overdrive | | 8.4 / 12.2 / 6.6 ns | comparator_trip | tt / ss_cold / ff_hot |
| track-and-hold sampled error, near-Nyquist full-scale sine | | 0.008 / 0.134 / 0.022 LSB rms | track_hold_sine | tt / ss_cold / ff_hot |
| DAC polarity settled before a sharing switch closes | | 2.38 / 2.83 / 1.97 ns | dac_order | tt / ss_cold / ff_hot |
| DAC sharing settled after 125 ns | | 0.004 LSB | dac_settle | tt |
| largest DNL magnitude of codes 511 and 512 after the production trim, 2 samples (msb_dnl_trimmed, from `signoff sim runs/msb_dnl.toml`, outside CI) | ≤ 0.5 LSB | 0.359 / 0.422 LSB at tt; 0.328 / 0.609 LSB at ff_hot, not met; ss_cold not run | msb_dnl | tt / ff_hot |

The slope of the eight codes at tt is 1004 codes per volt against 1024, so
the effective α is about 1.96 rather than 2 (C_TH plus the parasitic of P and
N is short of 4·C_DAC). The best-fit figure allows for gain, but the input
range is 1.02 V peak-to-peak rather than 1.0 V until C_TH is trimmed.

The rows that are not met yet, and the parts of the specification that are
not built yet, are listed in `signoff/pending` with their best figure and
reason. CI prints that list. The production trim on the transistors
(msb_dnl) runs outside CI, and its recorded results are in the CPU budget
under doc/.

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
time, which takes about 12 CPU-minutes.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which is
installed with the tools and is not part of the project. `make signoff` runs
`signoff run signoff/lift_charge.toml`, which runs every bench at the
typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row
asks for it, and holds every figure to the specification. Only SIGNOFF PASS on
its last line is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, and that is the state of the design today.

`.ci/run` installs what CI needs, runs `make test` and the whole sign-off, and
prints `signoff/pending`.

The production trim on the transistors (the row msb_dnl_trimmed) takes
hours of CPU for each sample and corner, far more than CI can hold, so it is a
make target of its own (`make msb-dnl`), whose results are recorded in the
CPU budget.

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
