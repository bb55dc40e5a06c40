# lift-charge build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lift_charge.toml
COSIM := build/cosim/sar_logic_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all setup cosim cells lint convert test signoff msb-dnl layout layout-rules layout-png clean

all: cosim cells

# Python packages of the measurements and tests
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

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
convert: setup all
	$(SIGNOFF) sim $(CONFIG) dc_linearity --corner tt

test: setup all lint
	$(PYTHON) -m pytest -q tests

signoff: setup all
	$(SIGNOFF) run $(CONFIG)

# The production trim on the transistors takes about an hour of CPU for each
# sample and corner, so it runs here rather than in CI.
MSB_CORNERS ?= tt ss_cold ff_hot
msb-dnl: setup all
	for corner in $(MSB_CORNERS); do \
		$(SIGNOFF) sim runs/msb_dnl.toml msb_dnl --corner $$corner --samples 2 --out build/long/msb_dnl_$$corner; \
	done

# comparator layout, drawn by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl < /dev/null > magic.log 2>&1
	test -s $@ || (tail -5 build/layout/magic.log; false)

# our own measure of the kit rules LU.b and the space beside a wide line
layout-rules: layout
	$(PYTHON) layout/check_latchup.py build/layout/comparator.gds; latchup=$$?; \
	$(PYTHON) layout/check_wide_spacing.py build/layout/comparator.gds && test $$latchup -eq 0

# picture of the comparator layout for the docs
layout-png: layout
	klayout -zz -r layout/render_png.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png

clean:
	rm -rf build
