# knotrow: build the controller netlist, regenerate the macro decks, run the tests and sign-off.
PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

.PHONY: all ctrl osdi layout macro macro-png layout-png decks launch-table read-split-extremes test test-python test-logic check-decks signoff wakeup-ss-hot plots flow ctrl-layout ctrl-layout-png liberty model-sweeps model-wake-cut statistics-evidence drive-study statistics-window wordline-order column-rw control-buffers rail-ramps hostile fit-bits pair-noise attack clean

all: ctrl osdi layout macro

ctrl: build/ctrl/knotrow_ctrl.spice build/ctrl/knotrow_ctrl_cosim.vvp

# the controller: its top, the logic views of its hand-drawn always-on edge, its wake part (vdda) and gated part (vddl)
CTRL_RTL := rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv

# synthesis with the hierarchy kept, then the isolation and the gated part's reset checked on the netlist
build/ctrl/knotrow_ctrl.json build/ctrl/knotrow_ctrl.v &: $(CTRL_RTL) scripts/synth_ctrl.tcl scripts/check_ctrl_netlist.py
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/check_ctrl_netlist.py build/ctrl/knotrow_ctrl.json

# one flat subcircuit on vddc: the hand-drawn always-on edge (cells/knotrow_wake_switch.spice, knotrow_domain_drivers.spice),
# the wake part's cells on vdda (the wake switch's output) and the gated part's on vddl
HAND_DRAWN := cells/knotrow_wake_switch.spice cells/knotrow_domain_drivers.spice
build/ctrl/knotrow_ctrl.spice: build/ctrl/knotrow_ctrl.json scripts/ctrl_to_spice.py $(HAND_DRAWN)
	$(PYTHON) scripts/ctrl_to_spice.py --cells $(STDCELL)/spice/sg13g2_stdcell.spice $(foreach f,$(HAND_DRAWN),--cells $(f)) \
		--supply vddc --rail knotrow_ctrl_wake=vdda --rail knotrow_ctrl_gated=vddl build/ctrl/knotrow_ctrl.json $@

# the synthesised netlist with the kit's cell models, for d_cosim in the full-macro benches
build/ctrl/knotrow_ctrl_cosim.vvp: rtl/knotrow_ctrl_cosim.sv build/ctrl/knotrow_ctrl.v
	iverilog -g2012 -s knotrow_ctrl_cosim -o $@ rtl/knotrow_ctrl_cosim.sv build/ctrl/knotrow_ctrl.v rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> build/ctrl/iverilog_cosim.log

# The statistics decks' step control, a bench-side Verilog-A module (benches/step_window.va), for ngspice
osdi: build/osdi/step_window.osdi

build/osdi/step_window.osdi: benches/step_window.va
	mkdir -p build/osdi
	openvaf --target_cpu generic -o $@ $< > build/osdi/openvaf.log 2>&1 || { cat build/osdi/openvaf.log; exit 1; }

# The drawn column: Magic draws it from the kit's device generators (GDS and .mag files stay in build/).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/knotrow_column.gds build/layout/knotrow_array.gds build/layout/knotrow_decoder.gds \
	build/layout/power/knotrow_header.gds build/layout/knotrow_decoder_merged.spice build/layout/knotrow_core.gds \
	build/layout/knotrow_core_merged.spice build/layout/edge/knotrow_domain_drivers.gds

build/layout/knotrow_column.gds: layout/knotrow_column.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_column.tcl > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s build/layout/knotrow_column.mag

# The array: the drawn column abutted 16 times between two dummy columns; loads the column's cells, so it comes after.
build/layout/knotrow_array.gds: layout/knotrow_array.tcl layout/knotrow_column.tcl build/layout/knotrow_column.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_array.tcl > build/layout/magic_array.log 2>&1 || { tail -n 20 build/layout/magic_array.log; exit 1; }
	test -s build/layout/knotrow_array.mag

# The decoder's extraction with its parallel fingers merged (1,040 devices to the schematic's 332), which the
# configurations simulate (the cell's extracted key; signoff matches it against the schematic). A layout that does not
# match leaves no merged netlist, so every configuration that needs it stops on the missing file.
# The macro's benches simulate knotrow_decoder_macro.spice: the same, with each row's NAND2 pull-down stack (the
# devices on nand_s_*) as one finger of its total width, as their ten 0.4 um fingers stopped every memtest run at
# ss_cold (notes/decoder-narrow-fingers.md).
build/layout/knotrow_decoder_merged.spice: build/layout/knotrow_decoder.gds cells/knotrow_decoder.spice scripts/merge_fingers.py
	rm -f $@ build/layout/knotrow_decoder_macro.spice
	signoff extract layout/knotrow_decoder_extract.toml knotrow_decoder > build/layout/extract_decoder.log 2>&1 && \
		python3 scripts/merge_fingers.py build/extracted/knotrow_decoder.spice $@ && \
		python3 scripts/merge_fingers.py --one-finger nand_s_ build/extracted/knotrow_decoder.spice \
			build/layout/knotrow_decoder_macro.spice || { tail -n 3 build/layout/extract_decoder.log; true; }

# The power switches (header, logic switch, wake switch), drawn by one script into build/layout/power/, apart from the
# column's folder, whose rule deletes every .mag there.
POWER_CELLS := knotrow_header knotrow_logic_switch knotrow_wake_switch
build/layout/power/knotrow_header.gds: layout/knotrow_power.tcl
	mkdir -p build/layout/power
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_power.tcl > build/layout/power/magic.log 2>&1 || { tail -n 20 build/layout/power/magic.log; exit 1; }
	for c in $(POWER_CELLS); do test -s build/layout/power/$$c.mag && test -s build/layout/power/$$c.gds || exit 1; done

# The macro's edge blocks (the domain drivers, the isolation clamp unit and its 18-unit test row), drawn by one script
# into build/layout/edge/, where the macro's layout script takes them.
EDGE_CELLS := knotrow_domain_drivers knotrow_iso_clamp knotrow_iso_clamp_row18
build/layout/edge/knotrow_domain_drivers.gds: layout/knotrow_edge.tcl layout/knotrow_power.tcl
	mkdir -p build/layout/edge
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_edge.tcl > build/layout/edge/magic.log 2>&1 || { tail -n 20 build/layout/edge/magic.log; exit 1; }
	for c in $(EDGE_CELLS); do test -s build/layout/edge/$$c.mag && test -s build/layout/edge/$$c.gds || exit 1; done

# The drawn decoder (layout/knotrow_decoder.tcl), after the column, whose script first deletes every .mag in build/layout.
build/layout/knotrow_decoder.gds: layout/knotrow_decoder.tcl build/layout/knotrow_column.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_decoder.tcl > build/layout/magic_decoder.log 2>&1 || { tail -n 20 build/layout/magic_decoder.log; exit 1; }
	test -s build/layout/knotrow_decoder.mag

# The core (layout/knotrow_core.tcl): the drawn decoder and array as they are, the sense timer and the control buffers
# (the kit's cells, read from its GDS), wires, straps and pins; GDS only, as the kit's cells have no .mag here.
build/layout/knotrow_core.gds: layout/knotrow_core.tcl build/layout/knotrow_array.gds build/layout/knotrow_decoder.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_core.tcl > build/layout/magic_core.log 2>&1 || { tail -n 20 build/layout/magic_core.log; exit 1; }
	test -s build/layout/knotrow_core.gds

# The core's flat extraction as signoff/knotrow_core.toml's bench simulates it: fingers merged, the decoder's NAND2
# pull-down stacks (xdec_nand_s_*) as one finger each, as the macro's benches take the decoder
# (notes/decoder-narrow-fingers.md). A layout that does not match leaves no netlist, so the bench stops on it.
build/layout/knotrow_core_merged.spice: build/layout/knotrow_core.gds cells/knotrow_core.spice scripts/merge_fingers.py
	rm -f $@
	signoff extract layout/knotrow_core_extract.toml knotrow_core > build/layout/extract_core.log 2>&1 && \
		python3 scripts/merge_fingers.py --one-finger xdec_nand_s_ build/extracted/knotrow_core.spice $@ || \
		{ tail -n 3 build/layout/extract_core.log; true; }

# The layout pictures in doc/ (committed): the whole column, its bottom two cells with the periphery, the array, the core,
# the domain drivers, the clamp row's first four units.
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_column.gds doc/knotrow_column_layout.png 150 1000
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_column.gds doc/knotrow_column_periphery.png 180 1480 -0.3 -24.1 3.3 6.3
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_array.gds doc/knotrow_array_layout.png 440 560
	$(PYTHON_EXE) scripts/layout_png.py build/layout/knotrow_core.gds doc/knotrow_core_layout.png 640 400
	$(PYTHON_EXE) scripts/layout_png.py build/layout/edge/knotrow_domain_drivers.gds doc/knotrow_domain_drivers_layout.png 660 430
	$(PYTHON_EXE) scripts/layout_png.py build/layout/edge/knotrow_iso_clamp_row18.gds doc/knotrow_iso_clamp_row_layout.png 640 200 0 0 7.68 2.4

decks:
	cd benches && $(PYTHON) make_decks.py && $(PYTHON) make_memtest.py && $(PYTHON) make_statistics_decks.py && $(PYTHON) make_column_rw.py && \
		$(PYTHON) make_model_decks.py && $(PYTHON) make_read_split.py && $(PYTHON) make_array_bench.py

# The controller's launch of each array control (benches/controller_launch.inc, committed), from the routed
# controller's timing at the slow, typical and fast corners (make flow: build/flow/timing/*/launch.rpt)
launch-table:
	test -f build/flow/timing/typ/launch.rpt || $(MAKE) flow
	$(PYTHON) scripts/launch_table.py build/flow/timing --source "make flow on commit $$(git rev-parse --short HEAD)" --out benches/controller_launch.inc

# The read (benches/read_split.sp) at the supply and temperature corners that CI leaves out: ff at 1.32 V -20 C and ss
# at 1.08 V 85 C, 2 mismatch samples each; recorded in notes/read-order.md and doc/results.md.
read-split-extremes: ctrl osdi layout
	signoff sim signoff/knotrow.toml read_split --corner ff_hot --at temp=-20 --out build/signoff/read_split_ff_cold
	signoff sim signoff/knotrow.toml read_split --corner ss_cold --at temp=85 --out build/signoff/read_split_ss_hot

# The hostile bench around the timed model (model/hostile_tb.sv): a chip driving the macro badly; also in make test.
hostile:
	bash scripts/hostile_bench.sh build/hostile

# The README's test command: unit tests of the project's own scripts, then the controller in Icarus.
test: ctrl macro
	bash tests/run_tests.sh

# Everything built (the controller, the step control, every drawn block), then every configuration in signoff/ signed
# off whole, one after another; fails if any configuration fails (SIGNOFF OPEN passes: its misses are on pending)
signoff: ctrl osdi layout macro
	@failed=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "make signoff: failed:$$failed" >&2; exit 1; fi

# The macro's wake-up at ss, 1.08 V, 85 C (slowest header ramp with the hottest leakage), both samples; not a CI
# corner. Its figures are recorded in notes/wakeup-ss-hot.md.
wakeup-ss-hot: ctrl
	signoff sim signoff/knotrow.toml wakeup --corner ss_cold --at temp=85 --out build/signoff/wakeup_ss_hot

# Evidence outside CI (benches/evidence/, recorded in doc/results.md, failures too): on the statistics benches' 16 seeds at tt,
# the golden condition again and at half the step limit (ber_floor), the length-3 challenge's reversal and swap in
# chal_mode 0 against mode 1's (sequence_mode0) and the reversed length-4 and length-5 challenges (sequence_long); the
# wordline-order benches at every corner, on the macro's netlist and on the drawn column alone.
EVIDENCE := benches/evidence/knotrow_evidence.toml
statistics-evidence: ctrl osdi layout
	signoff sim $(EVIDENCE) ber_floor sequence_mode0 sequence_long --out build/signoff/statistics_evidence

# The short's wordline drive as a lever on sequence dependence (notes/sequence-drive-lever.md): benches/sequence_drive.sp
# on the project's netlists and six that differ in one thing each, 8 seeds at tt, table in build/drive/study.md;
# 92 to 123 core-minutes an option on this machine, 8 workers: make drive-study [OPTIONS="base header"].
drive-study: ctrl osdi layout
	$(PYTHON) scripts/drive_study.py $(OPTIONS)

# The ber bench with the fight's fine-step window held to the wordlines' fall, against a sign-off run's ber bits on the
# same seeds (design review D12): make statistics-window [RUN=folder], RUN defaulting to build/signoff/knotrow.
statistics-window: ctrl osdi layout
	signoff sim $(EVIDENCE) ber_window --out build/signoff/statistics_window
	$(PYTHON) benches/compare_bits.py $(or $(RUN),build/signoff/knotrow)/spec/ber build/signoff/statistics_window/spec/ber_window

wordline-order: ctrl osdi layout
	signoff sim $(EVIDENCE) wordline_skew wordline_skew_flips decoder_skew --out build/signoff/wordline_order
	signoff sim benches/evidence/knotrow_column_evidence.toml wordline_order --out build/signoff/wordline_order_column

# The shorted pair's noise at its balance point (benches/pair_noise.sp, pair_noise_op.sp; notes/pair-noise.md): typical
# process at 1.2 V 27 C, 1.08 V -20 C and 1.32 V 85 C on the drawn column, an estimate from .noise at the pair's
# metastable point. Writes build/pair_noise/noise.txt, a line a condition: CONDITION white_mv flicker_mv window_ns.
# One ngspice run at a time (one core); not in CI.
pair-noise: osdi layout
	signoff sim $(EVIDENCE) pair_noise --corner tt --out build/signoff/pair_noise
	mkdir -p build/pair_noise
	$(PYTHON) benches/pair_noise_measure.py table build/signoff/pair_noise/spec/pair_noise/tt/pair_noise > build/pair_noise/noise.tmp
	mv build/pair_noise/noise.tmp build/pair_noise/noise.txt
	cat build/pair_noise/noise.txt

# Every cell of the drawn column written and read with mismatch, both backgrounds, at the controller's timing, at every
# corner (column_rw; design review C4), on the column alone as its configuration simulates it.
column-rw: layout
	signoff sim benches/evidence/knotrow_column_evidence.toml column_rw --out build/signoff/column_rw

# Both gated rails' ramps at wake-up against the wake count, each with its real load: the whole macro as transistors
# (benches/rail_ramps.sp; notes/rail-ramps.md) at the macro's five corners and at ss, 1.08 V, 85 C; one ngspice run a
# core, at most 3 at once (5 to 9 minutes a run).
rail-ramps: ctrl osdi layout
	signoff sim $(EVIDENCE) rail_ramps --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 3 --out build/signoff/rail_ramps
	signoff sim $(EVIDENCE) rail_ramps --corner ss_cold --at temp=85 -j 1 --out build/signoff/rail_ramps_ss_hot
	grep -H 'Doing analysis at TEMP' build/signoff/rail_ramps/spec/rail_ramps/*/run.log build/signoff/rail_ramps_ss_hot/spec/rail_ramps/*/run.log

# The core's control buffers on the 16 drawn columns with the decoder, at the core's sizes, at ss_cold and tt
# (benches/control_buffers.sp, notes/control-buffer-sizing.md); other sizes with --at pre_size=1,2,4 (eq_size, wen_size,
# wd_size, sae_size), the rail through the header with --at header=1.
control-buffers: layout
	signoff sim $(EVIDENCE) control_buffers --corner ss_cold,tt --out build/signoff/control_buffers

# The datasheet's plots in doc/ (committed), from a sign-off run's own outputs: make plots [RUN=folder] [LABEL="CI run
# of commit X"] [WORDLINE_RUN=folder] WORDLINE_LABEL="make wordline-order on commit X". RUN defaults to
# build/signoff/knotrow; without LABEL the plots name the commit whose files the run used, and stop if the work tree
# differs from it. The wordline-order plot comes from make wordline-order's run (default build/signoff/wordline_order),
# which keeps no record of its inputs, so it needs its label. matplotlib installs into a virtual environment under build/.
# The timed model's sequence sweep (build/model/sequence_sweep.csv) is drawn when it exists.
plots:
	test -x build/plots-venv/bin/python || $(PYTHON) -m venv build/plots-venv
	build/plots-venv/bin/python -c 'import matplotlib' 2> /dev/null || build/plots-venv/bin/pip install --quiet matplotlib
	build/plots-venv/bin/python scripts/plots.py $(or $(RUN),build/signoff/knotrow) --out doc $(if $(LABEL),--label "$(LABEL)") \
		$(if $(WORDLINE_RUN),--wordline $(WORDLINE_RUN)) $(if $(WORDLINE_LABEL),--wordline-label "$(WORDLINE_LABEL)")

# The controller through the stock OpenROAD flow (flow/config.mk) to a routed block, timed at the slow and fast
# corners: prints the slacks and route violations; ORFS's work, results and reports stay in build/flow.
flow:
	env -u SIGNOFF_DIR bash scripts/flow.sh

# The controller's kit-cell part laid out from the project's own netlist (make ctrl), one block a supply, to GDS and a
# LEF abstract in build/ctrl_layout/: knotrow_ctrl_gated on vddl, knotrow_ctrl_wake on vdda (flow/blocks/). Each timed
# at slow and fast as the flow's corner timing; prints each block's figures (scripts/ctrl_layout_measure.py), writes
# each block's pins (BLOCK_pins.txt) and the controller's SPICE with both blocks as routed, for the macro's LVS
# (knotrow_ctrl_routed.spice; scripts/ctrl_routed_spice.sh).
ctrl-layout: build/ctrl/knotrow_ctrl.v
	bash scripts/ctrl_layout.sh

# The same blocks as files, made when missing or older than what the flow reads (the macro's layout needs them)
CTRL_LAYOUT := build/ctrl_layout/knotrow_ctrl_gated.gds build/ctrl_layout/knotrow_ctrl_gated.lef \
	build/ctrl_layout/knotrow_ctrl_wake.gds build/ctrl_layout/knotrow_ctrl_wake.lef build/ctrl_layout/knotrow_ctrl_routed.spice
$(CTRL_LAYOUT) &: build/ctrl/knotrow_ctrl.v $(wildcard flow/blocks/*) flow/make_tracks.tcl flow/fastroute.tcl \
		flow/post_cts.tcl scripts/ctrl_layout.sh scripts/ctrl_routed_spice.sh scripts/ctrl_routed_netlist.tcl \
		scripts/ctrl_to_spice.py scripts/check_routed_spice.py scripts/ctrl_layout_measure.py
	bash scripts/ctrl_layout.sh

# The whole macro (layout/knotrow_macro.tcl, doc/macro_floorplan.md): build/macro/knotrow_macro.gds and its LEF
# abstract (not committed), bus pins named as the Liberty view's (response[3]), and the schematic its LVS matches:
# cells/knotrow_macro.spice less its estimated wire capacitors (CW_*), which the layout draws, its bus bits so named
MACRO := build/macro/knotrow_macro.gds build/macro/knotrow_macro.lef build/macro/knotrow_macro_lvs.spice
macro: $(MACRO)
$(MACRO) &: layout/knotrow_macro.tcl cells/knotrow_macro.spice $(CTRL_LAYOUT) \
		build/layout/knotrow_core.gds build/layout/power/knotrow_header.gds build/layout/edge/knotrow_domain_drivers.gds
	mkdir -p build/macro
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knotrow_macro.tcl > build/macro/magic.log 2>&1 || { tail -n 20 build/macro/magic.log; exit 1; }
	grep -a '^knotrow_macro:' build/macro/magic.log
	test -s build/macro/knotrow_macro.gds && test -s build/macro/knotrow_macro.lef
	{ echo "* generated by make macro from cells/knotrow_macro.spice: the LVS schematic, less the CW_ wire estimates"; \
	  echo "* and with the bus bits named as the layout's pins (response[3])"; \
	  sed -e '/^CW_/d' -e 's/\b\(chal_len\|chal_rows\|response\)_\([0-9][0-9]*\)\b/\1[\2]/g' cells/knotrow_macro.spice; } \
	  > build/macro/knotrow_macro_lvs.spice

# The macro's picture in doc/ (committed), from make macro's GDS
macro-png: build/macro/knotrow_macro.gds
	$(PYTHON_EXE) scripts/layout_png.py build/macro/knotrow_macro.gds doc/knotrow_macro_layout.png 600 705

# The gated block's picture in doc/ (committed), from make ctrl-layout's GDS, at the die's 179.0 x 93.0 aspect
ctrl-layout-png:
	test -s build/ctrl_layout/knotrow_ctrl_gated.gds || $(MAKE) ctrl-layout
	$(PYTHON_EXE) scripts/layout_png.py build/ctrl_layout/knotrow_ctrl_gated.gds doc/knotrow_ctrl_gated_layout.png 600 312

# The macro's Liberty view at the slow and fast corners (build/liberty/knotrow_macro_{slow,fast}.lib, not committed), from
# the routed controller of build/flow (the flow runs first when that is missing or older than its inputs), timed as the
# flow's corner timing times it; prints the datasheet's timing figures. Measured: 5 s wall, 0.08 core-minutes, with the
# routed block in place; with the flow (flow.sh on 2 threads) 135 s wall and 3.2 core-minutes in all.
liberty: build/macro/knotrow_macro.lef
	bash scripts/liberty.sh

# The timed model's later uses (recorded in doc/model_sweeps.md, failures too): sequence-length sweeps, counts of
# challenges and responses, the share of bits a simple rule predicts, on the parameters that a sign-off run's
# wake-up bench made at each corner and sample: make model-sweeps [RUN=folder] [LABEL="CI run of commit X"].
model-sweeps:
	$(PYTHON) scripts/model_sweeps.py $(or $(RUN),build/signoff/knotrow) --out build/model --noise $(or $(NOISE),build/pair_noise/noise.txt) $(if $(LABEL),--label "$(LABEL)")
	cp build/model/model_sweeps.md doc/model_sweeps.md

# The attack bench (doc/attack.md, generated): a fight-table attacker and a linear learner against the timed model's
# CRPs in both modes, noiseless on four corner samples and with each condition's pair weights and white noise on the
# tt samples: make attack [RUN=folder] [NOISE=file] [LABEL="CI run of commit X"]. Two workers; not in CI.
attack:
	$(PYTHON) scripts/attack.py $(or $(RUN),build/signoff/knotrow) --out build/attack --noise $(or $(NOISE),build/pair_noise/noise.txt) $(if $(LABEL),--label "$(LABEL)")
	cp build/attack/attack.md doc/attack.md

# The wake-up with the controller's count cut to WAKE_CUT cycles (1 to 3), below the vddv ramp, on a copy of the project
# in build/wake_cut: the transistors and the model side by side at tt, both samples (notes/model-wake-cut.md). The cut
# is in the wake chain of rtl/knotrow_ctrl_wake.sv: wake_done takes the stage WAKE_CUT - 1 after awake (synthesis drops
# the stages left over).
WAKE_CUT ?= 1
WAKE_CUT_FROM = $(word $(WAKE_CUT),awake wake_1 wake_2)
model-wake-cut:
	test -n "$(WAKE_CUT_FROM)" || { echo "WAKE_CUT must be 1, 2 or 3"; exit 1; }
	rm -rf build/wake_cut && mkdir -p build/wake_cut
	git ls-files -z | xargs -0 -I{} cp --parents {} build/wake_cut/
	sed -i 's/<= {wake_2, wake_1, awake, awake_meta, 1.b1};/<= {$(WAKE_CUT_FROM), wake_1, awake, awake_meta, 1'"'"'b1};/' build/wake_cut/rtl/knotrow_ctrl_wake.sv
	grep -qF '<= {$(WAKE_CUT_FROM), wake_1, awake, awake_meta, 1'"'"'b1};' build/wake_cut/rtl/knotrow_ctrl_wake.sv
	mkdir -p build/wake_cut/build && cp -r build/layout build/osdi build/wake_cut/build/
	cd build/wake_cut && $(MAKE) ctrl && signoff sim signoff/knotrow.toml wakeup --corner tt --samples 2 --out build/signoff/wake_cut

clean:
	rm -rf build

# The hd bench's fights fitted (notes/bit-agreement-fit.md): RUN a sign-off run's folder with spec/hd/tt_sample_1 to 16
fit-bits:
	$(PYTHON) scripts/fit_bits.py $(sort $(wildcard $(or $(RUN),build/signoff/knotrow)/spec/hd/tt_sample_*))
