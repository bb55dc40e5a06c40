# lift-charge build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lift_charge.toml
COSIM := build/cosim/sar_logic_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all cosim cells lint convert test signoff clean

all: cosim cells

cosim: $(COSIM)

# vlnggen names its output after the first .v file, and we have none, so it writes .so
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module sar_logic_cosim $(addprefix ../../,$(RTL))
	mv build/cosim/.so $@

cells: build/cells/cs_dac.spice

build/cells/cs_dac.spice: cells/gen_cs_dac.py
	mkdir -p build/cells
	$(PYTHON) cells/gen_cs_dac.py > $@

lint:
	verilator --lint-only -Wall --top-module sar_logic_cosim $(RTL)

# main job: the converter at the typical corner, its codes for eight DC inputs
convert: all
	$(SIGNOFF) sim $(CONFIG) dc_linearity --corner tt

test: all lint
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
