# lift-charge build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lift_charge.toml
COSIM := build/cosim/sar_logic_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all setup cosim cells lint convert test signoff msb-dnl crossings layout layout-rules layout-png logic-bench logic-flow plots clean

all: cosim cells layout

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

test: setup all lint layout-rules
	$(PYTHON) -m pytest -q tests

signoff: setup all
	$(SIGNOFF) run $(CONFIG)

# logic around the model in Icarus, and the stock OpenROAD flow of sar_logic
logic-bench: setup
	$(PYTHON) -m lift_charge.logic_bench

logic-flow:
	$(PYTHON) flow/logic_flow.py

# datasheet plots from a sign-off run: its model parameters at 250 kS/s (tt, sample 1) and
# its comparator_trip runs at the three corners
PLOT_RUN ?= build/signoff/lift_charge
PLOT_PARAMETERS ?= $(PLOT_RUN)/spec/model_enob/tt_sample_1/model_parameters_250k.txt
plots: setup
	$(PYTHON) doc/plots.py --parameters $(PLOT_PARAMETERS) --trip-runs $(PLOT_RUN)

# The production trim with both neighbours of its code measured, a reference
# for the trim that CI runs. It takes one to two CPU-hours a sample and corner.
MSB_CORNERS ?= tt ss_cold ff_hot
msb-dnl: setup all
	for corner in $(MSB_CORNERS); do \
		$(SIGNOFF) sim runs/msb_dnl.toml msb_dnl_full --corner $$corner --samples 2 --out build/long/msb_dnl_$$corner; \
	done

# Each block's shortest bench at the crossings, dc_linearity fast and hot at
# low supply, and dc_linearity at 8 MHz. Slow and cold is the sign-off corner
# ss_cold, which CI runs.
# Every run is kept, and a failed one is listed in the summary and fails the
# target after the rest have run.
CROSSING_CORNERS ?= ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES ?= track_hold_step dac_settle dac_weights comparator_trip
crossings: setup all
	mkdir -p build/crossings
	rm -f build/crossings/summary.txt
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		if $(SIGNOFF) sim runs/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1; then result=ran; else result=FAILED; fi; \
		echo "$$result $$bench $$corner" >> build/crossings/summary.txt; \
	done; done
	if $(SIGNOFF) sim runs/crossings.toml dc_linearity --corner ff_hot_low --out build/crossings/dc_linearity.ff_hot_low \
		> build/crossings/dc_linearity.ff_hot_low.log 2>&1; then result=ran; else result=FAILED; fi; \
		echo "$$result dc_linearity ff_hot_low" >> build/crossings/summary.txt
	if $(SIGNOFF) sim runs/crossings.toml dc_linearity_deck --corner ss_cold --at fclk=8e6 \
		--out build/crossings/dc_linearity_8mhz.ss_cold > build/crossings/dc_linearity_8mhz.ss_cold.log 2>&1; \
		then result=ran; else result=FAILED; fi; echo "$$result dc_linearity_8mhz ss_cold" >> build/crossings/summary.txt
	grep -h "^row " build/crossings/*.log >> build/crossings/summary.txt || true
	cat build/crossings/summary.txt
	! grep -q FAILED build/crossings/summary.txt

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
