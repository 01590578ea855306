#!/usr/bin/env bash
# The project's tests: its own scripts (unittest), the controller in Icarus (RTL and netlist), generated decks current.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/tests
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"
passed=0 failed=0
# the logic views of the hand-drawn always-on edge, the wake and gated parts, the kit-cell part and the top
edge_rtl="rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv"
ctrl_rtl="$edge_rtl rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv"

run() {  # run NAME COMMAND...: one test, its output kept in build/tests/NAME.log
  local name=$1; shift
  if "$@" > "$out/$name.log" 2>&1; then passed=$((passed + 1)); echo "pass  $name"
  else failed=$((failed + 1)); echo "FAIL  $name (see $out/$name.log)"; tail -n 5 "$out/$name.log"; fi
}

run unit_measure python3 -m unittest -v tests.test_measure
run unit_ctrl_to_spice python3 -m unittest -v tests.test_ctrl_to_spice
run unit_pair_measure python3 -m unittest -v tests.test_pair_measure
run unit_pair_noise_measure python3 -m unittest -v tests.test_pair_noise_measure
run unit_skew_measure python3 -m unittest -v tests.test_skew_measure
run unit_column_measure python3 -m unittest -v tests.test_column_measure
run unit_column_caps python3 -m unittest -v tests.test_column_caps
run unit_array_caps python3 -m unittest -v tests.test_array_caps
run unit_array_measure python3 -m unittest -v tests.test_array_measure
run unit_merge_fingers python3 -m unittest -v tests.test_merge_fingers
run unit_device_bench python3 -m unittest -v tests.test_device_bench
run unit_statistics_measure python3 -m unittest -v tests.test_statistics_measure
run unit_drive_study python3 -m unittest -v tests.test_drive_study
run unit_compare_bits python3 -m unittest -v tests.test_compare_bits
run unit_ci_bench_times python3 -m unittest -v tests.test_ci_bench_times
run unit_bit_bias python3 -m unittest -v tests.test_bit_bias
run unit_fit_bits python3 -m unittest -v tests.test_fit_bits
run unit_plan python3 -m unittest -v tests.test_plan
run unit_column_timing python3 -m unittest -v tests.test_column_timing
run unit_memtest_timing python3 -m unittest -v tests.test_memtest_timing
run unit_statistics_timing python3 -m unittest -v tests.test_statistics_timing
run unit_measure_ngspice python3 -m unittest -v tests.test_measure_ngspice
run unit_model_bench python3 -m unittest -v tests.test_model_bench
run unit_model_sweeps python3 -m unittest -v tests.test_model_sweeps
run unit_attack python3 -m unittest -v tests.test_attack
run unit_plots_view python3 -m unittest -v tests.test_plots_view
run unit_ctrl_netlist python3 -m unittest -v tests.test_ctrl_netlist
run unit_flow_measure python3 -m unittest -v tests.test_flow_measure
run unit_ctrl_layout_measure python3 -m unittest -v tests.test_ctrl_layout_measure
run unit_check_routed_spice python3 -m unittest -v tests.test_check_routed_spice
run unit_launch_table python3 -m unittest -v tests.test_launch_table
run unit_read_split_deck python3 -m unittest -v tests.test_read_split_deck
run unit_liberty_view python3 -m unittest -v tests.test_liberty_view
run unit_pin_lists python3 -m unittest -v tests.test_pin_lists
run unit_macro_views python3 -m unittest -v tests.test_macro_views
run unit_fault_patches python3 -m unittest -v tests.test_fault_patches

# the Liberty view (make liberty: the flow first when build/flow has no current routed block), read back by OpenSTA;
# a missing, a garbled and five broken views (tests/liberty_cases.py) must each fail the read-back
run liberty_build bash scripts/liberty.sh
lib=build/liberty
run liberty_readback bash scripts/check_liberty.sh $lib/knotrow_macro_slow.lib $lib/knotrow_macro_fast.lib $out/liberty/clean
run liberty_missing bash -c "! bash scripts/check_liberty.sh $out/liberty/no_such.lib $lib/knotrow_macro_fast.lib $out/liberty/missing"
run liberty_garbled bash -c "! bash scripts/check_liberty.sh tests/cases/liberty/garbled.lib $lib/knotrow_macro_fast.lib $out/liberty/garbled"
mkdir -p "$out/liberty/cases"
if python3 tests/liberty_cases.py $lib/knotrow_macro_slow.lib $lib/knotrow_macro_fast.lib "$out/liberty/cases" > "$out/liberty_cases.log" 2>&1; then
  for case in swapped no_setup no_mode_hold valid_in valid_zero extra_pin; do
    run "liberty_$case" bash -c "! bash scripts/check_liberty.sh $out/liberty/cases/${case}_slow.lib $out/liberty/cases/${case}_fast.lib $out/liberty/$case"
  done
else
  run liberty_cases false
fi

# the timed model as a chip takes it in (model/knotrow_macro.sv): the hostile bench
run hostile_tb bash scripts/hostile_bench.sh "$out/hostile"

iverilog -g2012 -o "$out/ctrl_tb_rtl.vvp" tests/ctrl_tb.sv $ctrl_rtl
iverilog -g2012 -o "$out/ctrl_reset_rtl.vvp" tests/ctrl_reset_tb.sv $ctrl_rtl
# the netlist view, with the logic views of the hand-drawn cells it keeps as black boxes: GATE_LEVEL leaves out the X
# deposit into the RTL's wake and gated registers (a netlist flop's state is inside the kit's UDP);
# tests/test_ctrl_netlist.py checks instead that every such flop is cleared by wake_clr_n or gated_rst_n
for tb in ctrl_tb ctrl_reset_tb; do
  iverilog -g2012 -DGATE_LEVEL -o "$out/${tb}_gl.vvp" "tests/$tb.sv" build/ctrl/knotrow_ctrl.v $edge_rtl "$stdcell/sg13g2_stdcell.v" "$stdcell/sg13g2_udp.v" 2> "$out/${tb}_gl.iverilog.log"
done
run ctrl_tb_rtl vvp -n "$out/ctrl_tb_rtl.vvp"
run ctrl_reset_rtl vvp -n "$out/ctrl_reset_rtl.vvp"
run ctrl_tb_netlist vvp -n "$out/ctrl_tb_gl.vvp"
run ctrl_reset_netlist vvp -n "$out/ctrl_reset_tb_gl.vvp"

# planted bugs: each patch, applied to a copy of rtl/ (paths from the repository root), must make the controller
# bench report failures
for bug in tests/planted/*.patch; do
  name=planted_$(basename "$bug" .patch)
  run "$name" bash -c "rm -rf $out/$name && mkdir -p $out/$name && cp -r rtl $out/$name/ && patch -s -p0 -d $out/$name < $bug && (cd $out/$name && iverilog -g2012 -o $name.vvp ../../../tests/ctrl_tb.sv $ctrl_rtl) && { vvp -n $out/$name/$name.vvp > $out/$name.sim.log 2>&1; grep -E 'ctrl_tb: [1-9][0-9]* failures' $out/$name.sim.log; }"
done

# scripts/logic_figures.sh in a copy of what it reads, the netlist synthesised there from the copy's RTL: clean it
# passes with reset_unknowns 0; with a planted bug that the reset test fails on, it must exit non-zero
logic_figures_case() {  # logic_figures_case DIR pass|fail [PATCH]
  local dir=$1 want=$2 bug=${3:-} root=$PWD status=0
  rm -rf "$dir" && mkdir -p "$dir/rtl" "$dir/tests" "$dir/scripts" "$dir/build/ctrl" || return 1
  cp $ctrl_rtl "$dir/rtl/" && cp tests/ctrl_reset_tb.sv "$dir/tests/" && cp scripts/synth_ctrl.tcl "$dir/scripts/" || return 1
  if [ -n "$bug" ]; then patch -s -p0 -d "$dir" < "$bug" || return 1; fi
  (cd "$dir" && yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl) || return 1
  (cd "$dir" && env -u SIGNOFF_DIR bash "$root/scripts/logic_figures.sh" > figures.txt 2> errors.txt) || status=$?
  cat "$dir/figures.txt" "$dir/errors.txt"
  grep -qx 'reset_unknowns = 0' "$dir/figures.txt" || return 1
  if [ "$want" = pass ]; then [ "$status" -eq 0 ]; else [ "$status" -ne 0 ] && grep -q 'reset test failed' "$dir/errors.txt"; fi
}
run logic_figures_clean logic_figures_case "$out/logic_figures_clean" pass
for bug in tests/planted/logic_figures/*.patch; do
  name=logic_figures_$(basename "$bug" .patch)
  run "$name" logic_figures_case "$out/$name" fail "$bug"
done

# the logic bench around the timed model (scripts/logic_bench.sh) in a copy of what it reads: clean it reports
# failures = 0; with the planted logic fault (the background written without the row's parity) failures above 0
logic_bench_case() {  # logic_bench_case DIR pass|fail [PATCH]
  local dir=$1 want=$2 bug=${3:-} root=$PWD
  rm -rf "$dir" && mkdir -p "$dir" && cp -r rtl model "$dir/" || return 1
  if [ -n "$bug" ]; then (cd "$dir" && patch -s -p1 < "$root/$bug") || return 1; fi
  (cd "$dir" && SIGNOFF_DIR=out bash "$root/scripts/logic_bench.sh" > figures.txt) || return 1
  cat "$dir/figures.txt"
  if [ "$want" = pass ]; then grep -qx 'failures = 0' "$dir/figures.txt"; else grep -qE '^failures = [1-9][0-9]*$' "$dir/figures.txt"; fi
}
run logic_bench_clean logic_bench_case "$out/logic_bench_clean" pass
run logic_bench_wd_no_row_parity logic_bench_case "$out/logic_bench_fault" fail tests/faults/wd_no_row_parity.patch
# a model parameter file cut short must stop the bench, never read as a pass
run logic_bench_bad_params bash -c "! (cd $out/logic_bench_clean && sed -i '/^end/d' out/logic_params.txt && vvp -n out/logic_tb.vvp +params=out/logic_params.txt | grep -qx 'failures = 0')"

# the committed decks are what make_decks.py and make_memtest.py, make_column_rw.py (column_rw, column) and
# make_statistics_decks.py write now
rm -rf "$out/decks" && mkdir -p "$out/decks" && cp benches/*.py "$out/decks/"
run decks_current bash -c "cd $out/decks && python3 make_decks.py && python3 make_memtest.py && for d in challenge wakeup memtest; do diff -q \$d.sp ../../../benches/\$d.sp || exit 1; done"
run column_decks_current bash -c "cd $out/decks && python3 make_column_rw.py && for d in column_rw column; do diff -q \$d.sp ../../../benches/\$d.sp || exit 1; done"
run statistics_decks_current bash -c "cd $out/decks && python3 make_statistics_decks.py && for d in hd ber ber_floor ber_window sequence sequence_long sequence_drive; do diff -q \$d.sp ../../../benches/\$d.sp || exit 1; done"
run read_split_deck_current bash -c "cd $out/decks && python3 make_read_split.py && diff -q read_split.sp ../../../benches/read_split.sp"
run array_deck_current bash -c "cd $out/decks && python3 make_array_bench.py && diff -q array.sp ../../../benches/array.sp"
# the committed launch table is what the routed controller of build/flow (made above by the Liberty view) gives now
run launch_table_current bash -c "python3 scripts/launch_table.py build/flow/timing --source check --out $out/launch.inc && diff <(tail -n +2 $out/launch.inc) <(tail -n +2 benches/controller_launch.inc)"
run model_decks_current bash -c "cd $out/decks && python3 make_model_decks.py && for d in model_cell model_ramp model_pair; do diff -q \$d.sp ../../../benches/\$d.sp || exit 1; done"

echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
