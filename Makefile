# knotrow: build the controller netlist, regenerate the macro decks, run the tests and sign-off.
PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

.PHONY: all ctrl osdi layout layout-png decks test test-python test-logic check-decks signoff wakeup-ss-hot clean

all: ctrl osdi layout

ctrl: build/ctrl/knotrow_ctrl.spice build/ctrl/knotrow_ctrl_cosim.vvp

build/ctrl/knotrow_ctrl.json build/ctrl/knotrow_ctrl.v &: rtl/knotrow_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/ctrl/knotrow_ctrl.spice: build/ctrl/knotrow_ctrl.json scripts/ctrl_to_spice.py
	$(PYTHON) scripts/ctrl_to_spice.py --cells $(STDCELL)/spice/sg13g2_stdcell.spice build/ctrl/knotrow_ctrl.json $@

# the synthesised netlist with the kit's cell models, for d_cosim in the full-macro benches
build/ctrl/knotrow_ctrl_cosim.vvp: rtl/knotrow_ctrl_cosim.sv build/ctrl/knotrow_ctrl.v
	iverilog -g2012 -s knotrow_ctrl_cosim -o $@ rtl/knotrow_ctrl_cosim.sv build/ctrl/knotrow_ctrl.v $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> build/ctrl/iverilog_cosim.log

# The statistics decks' step control, a bench-side Verilog-A module (benches/step_window.va), for ngspice
osdi: build/osdi/step_window.osdi

build/osdi/step_window.osdi: benches/step_window.va
	mkdir -p build/osdi
	openvaf --target_cpu generic -o $@ $< > build/osdi/openvaf.log 2>&1 || { cat build/osdi/openvaf.log; exit 1; }

# The drawn column: Magic draws it from the kit's device generators (GDS and .mag files stay in build/).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/knotrow_column.gds

build/layout/knotrow_column.gds: layout/knotrow_column.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_column.tcl > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s build/layout/knotrow_column.mag

# The layout pictures in doc/ (committed): the whole column, and its bottom two cells with the periphery.
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_column.gds doc/knotrow_column_layout.png 150 1000
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_column.gds doc/knotrow_column_periphery.png 180 1480 -0.3 -24.1 3.3 6.3

decks:
	cd benches && $(PYTHON) make_decks.py && $(PYTHON) make_statistics_decks.py && $(PYTHON) make_column_rw.py

# The README's test command: unit tests of the project's own scripts, then the controller in Icarus.
test: ctrl
	bash tests/run_tests.sh

signoff: ctrl osdi
	signoff run signoff/knotrow.toml

# The macro's wake-up at ss, 1.08 V, 85 C (slowest header ramp with the hottest leakage), both samples; not a CI
# corner. Its figures are recorded in notes/wakeup-ss-hot.md.
wakeup-ss-hot: ctrl
	signoff sim signoff/knotrow.toml wakeup --corner ss_cold --at temp=85 --out build/signoff/wakeup_ss_hot

clean:
	rm -rf build
