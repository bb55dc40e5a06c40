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
switch and holds the comparator in reset on the third falling clock edge after
PD rises, and the first code after PD falls arrives 17 to 18 clock cycles
later, at most 1.125 conversion periods.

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
that holds it simulates its extracted netlist, although signoff's own table
calls those rows met on the schematic. The track-and-hold and the DAC are
simulated from their schematics, with the kit's sg13_lv models, the kit's
standard cells at the logic boundary and estimated wire loads, and the logic
runs through d_cosim. The ENOB rows come from the real-number model (model/),
whose parameters come from block runs on those transistors at the same corner
and sample, and its comparator noise is an estimate from .noise. Every row was
printed by the sign-off run in a clean clone of commit c7ca55f (`make setup
all`, then `signoff run signoff/lift_charge.toml`, and `signoff run
signoff/comparator.toml` for the comparator alone). Rows with samples are
fixed-seed mismatch runs. doc/datasheet.rst gives the same figures for a chip
integrator.

| figure | specification | result | bench | corner |
|---|---|---|---|---|
| codes for -450 to +450 mV in steps of 128.6 mV | | 51, 183, 314, 446, 577, 709, 840, 972 | dc_linearity | tt |
| largest distance from the best-fit line (convert_tt, dc_linearity) | ≤ 2 LSB | 0.310 / 0.405 / 0.429 LSB | dc_linearity | tt / ss_cold / ff_hot |
| slope against 1022 codes per volt (own row) | within 1% | 0.09 / 0.31 / 0.09% | dc_linearity | tt / ss_cold / ff_hot |
| largest DNL magnitude of codes 511 and 512 after the production trim, 2 samples | ≤ 0.5 LSB | 0.055, 0.220 / 0.206, 0.347 / 0.153, 0.416 LSB | msb_dnl | tt / ss_cold / ff_hot |
| ENOB, 95% full-scale sine near Nyquist, 250 kS/s, 2^14-point FFT, after the production trim on the model, 3 samples | ≥ 8.8 bit | at least 9.827 / 9.831 / 9.728 bit | model_enob | tt / ss_cold / ff_hot |
| ENOB as above at 500 kS/s (stretch) | ≥ 8.8 bit | at least 9.828 / 9.109 / 9.757 bit | model_enob | tt / ss_cold / ff_hot |
| transfer offset at TRIM 110000, model against transistors | within 1 LSB | 0.5125 / 0.4500 / 0.5750 LSB, the transistors 0.44 to 0.56 mV below the model | offset_agreement | tt / ss_cold / ff_hot |
| logic testbench failures, outputs unknown after reset | 0, 0 | 0, 0 | logic_bench | none |
| sar_logic after the stock OpenROAD flow at 8 MHz with 5% derate: route violations, worst setup and hold slack over slow and fast | 0, ≥ 0, ≥ 0 | 0, 11.63 ns, 0.123 ns | logic_flow | slow and fast Liberty |
| MSB weight error without mismatch (own row) | within 0.1 LSB | -0.019 / -0.029 / -0.047 LSB | dac_weights | tt / ss_cold / ff_hot |
| MSB weight error as above, both supplies at 1.08 V (own row) | within 0.1 LSB | +0.032 LSB | dac_weights | ff_hot at 1.08 V |
| first valid code after power-down, PD falling 25 ns before a falling CLK edge | ≤ 2 periods | 1.069 periods at each corner | wake | tt / ss_cold / ff_hot |
| VDDA plus VREF current at 250 kS/s | ≤ 10 µA | 4.641 µA (VDDA 3.365, VREF 1.276) | supply_current | tt |
| VDDA plus VREF current in power-down, PD high from power-up, CLK running (stretch) | ≤ 100 nA | 99.52 nA | powerdown | ff_hot |
| comparator offset after trim, 8 samples | ≤ 0.5 mV | at most 0.27 / 0.21 / 0.27 mV | comparator_trim | tt / ss_cold / ff_hot |
| trim range, 8 samples | ≥ 15 mV | at least 17.8 / 15.2 / 20.1 mV | comparator_trim | tt / ss_cold / ff_hot |
| comparator offset before trim, sigma of 8 samples | reported | 0.95 to 0.96 mV | comparator_trim | each corner |
| offset at the corner with the code trimmed at 27 C, 8 samples | reported | at most 0.27 / 0.27 / 0.49 mV | comparator_trim | tt / ss_cold / ff_hot |
| largest trim step, single unit or carry (own row) | ≤ 0.7 mV | 0.596 / 0.527 / 0.693 mV | comparator_trip | tt / ss_cold / ff_hot |
| comparator decision at 0.1 mV overdrive (own row) | ≤ 20 ns | 12.0 / 17.2 / 9.6 ns | comparator_trip | tt / ss_cold / ff_hot |
| comparator input-referred noise, estimated from .noise | ≤ 0.3 mV rms | 0.052 / 0.040 / 0.070 mV rms | comparator_noise | tt / ss_cold / ff_hot |
| track-and-hold sampled error, near-Nyquist full-scale sine (own row) | ≤ 0.3 LSB rms | 0.008 / 0.136 / 0.022 LSB rms | track_hold_sine | tt / ss_cold / ff_hot |
| DAC polarity settled before a sharing switch closes (own row) | ≥ 1 ns | 2.22 / 2.81 / 2.31 ns | dac_order | tt / ss_cold / ff_hot |
| comparator alone: DRC, LVS, noise on its extraction, planted layout fault | no error, match | SIGNOFF PASS | signoff/comparator.toml | three corners |

The dac_weights samples print the same drawn capacitors as the msb_dnl
samples (the first unit of C8 at 9.76496 and 9.78210 fF at tt), so the two
benches see the same mismatch draws. comparator_memory, which has no row and
so does not run in the sign-off run, gives the same trip point after a run of
high and a run of low decisions, at 4 and 8 MHz, to 1.5 µV at each corner
(`signoff sim signoff/lift_charge.toml comparator_memory --corner CORNER`).

The eight DC codes rise 1023.0 codes per volt at tt, 1025.2 at ss_cold and
1021.1 at ff_hot against the 1022 of 511 units at α = 2 (own row within 1%),
after C_TH was trimmed so that tt lies between the two.

The rows that are not met yet, and the parts of the specification that are
not built yet, are listed in `signoff/pending` with their best figure and
reason, and CI prints that list. The crossing runs outside CI (`make
crossings`, doc/crossings.rst) found two cases that miss a row, and they
stand on that list too.

## Getting started

The machine needs ngspice 45 with its Verilator code model (`vlnggen`),
Verilator, Icarus Verilog 13, Magic, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, g++, make, Python 3.11 with pip, the
IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff` on the
path. Two commands do
everything from a fresh clone:

```
make convert    # Python packages, the logic model, then the converter at tt: codes of eight DC inputs
make test       # Python packages, the logic model, the lint of the RTL, the layout rules and the tests of the measurement code, the model, the trim and the closed form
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
the pending list. Both configurations printed SIGNOFF PASS in the run that
the Results name, and signoff/pending holds only the project's own open
items, under keys without a colon.

`.ci/run` installs what CI needs, runs `make test` and `signoff run` on every
configuration in signoff/ (the converter's, of kind models, and the drawn
comparator's, of kind analog), and prints `signoff/pending`.

The production trim on the transistors (the row msb_dnl_trimmed) runs in the
sign-off run, two samples at each corner, and its longest sample took 49
minutes in the last clean-clone run. The whole `.ci/run` of commit 548e15c
took 1 h 25 min on 8 cores (CPU budget, the whole run after the CI
time-out). `make msb-dnl` runs a longer reference trim, which also measures
both neighbours of the kept code, outside CI.

## Contents

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block and the top level sar_adc; track_hold, comparator and sar_adc are hand-written, and cs_dac is typed out by its generator cells/gen_cs_dac.py, committed beside it |
| layout/ | the Magic script that draws the comparator, our own checks of two kit rules, and the script of the layout picture |
| rtl/ | conversion control in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the converter (eq. 2 of the reference report), one block a file, driven by the logic of rtl/ unchanged |
| flow/ | the stock OpenROAD flow of sar_logic on the kit's standard cells, its constraints and the script that runs it |
| benches/ | ngspice decks of the blocks and of the whole converter; the logic's testbench and reset test (benches/logic/) and the model's conversion driver (benches/model/) |
| lift_charge/ | measurement code of the benches, the command benches, the model's Python side and the ENOB closed form |
| trim/ | the production trim procedure |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| runs/ | configuration of the long runs outside CI |
| tests/ | tests of the measurement, trim and rule-check code; planted faults under tests/faults/ |
| doc/ | the datasheet and its plot script, the design review table, the CPU budget, the comparator layout, the power-down breakdown, the crossing runs and notes on design failures |
