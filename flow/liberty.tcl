# The macro's Liberty view at one corner, from the routed controller's kit-cell part (knotrow_ctrl_std), in an
# openroad session of its own (scripts/liberty.sh runs it twice a corner: KNOTROW_DERATE=sdc, then KNOTROW_DERATE=none).
# The session is the flow's corner timing (flow/time_corners.tcl): the routed block, the corner's Liberty, the
# extracted RC scaled by the corner's factor, the committed SDC against the propagated tree. Then:
# - the clock input's source latency is set to 0: every figure counts from the block's clock ports (clk_logic,
#   clk_wake), as write_timing_model's do, and scripts/liberty_view.py adds the clock input's delay from the SDC;
# - the SDC's false path from wake_clr_n is lifted, so that its recovery and removal at the wake part's flops are
#   timed (the macro's rst_n and pd reach it through the wake switch: scripts/liberty_view.py);
# - write_timing_model writes the block's model (raw.lib). OpenSTA sets the SDC's port delays, loads and derates
#   aside while it does, so its figures carry no derate;
# - figures.txt: every set-up, hold, recovery and removal path end from each input that the macro's pins reach and
#   every clock-to-output path end from clk_logic's registers at the chip outputs, as the model measures them (data
#   delay less the capturing clock's latency plus the library's check; the output's arrival less its clock edge) but
#   with the session's derate; the register-to-register path ends that set the shortest period; and
#   (KNOTROW_DERATE=sdc) the minimum pulse width checks of clk, and of wake_clr_n made a probe clock, in mpw.rpt.
#   scripts/liberty_view.py picks the worst of each.
# With KNOTROW_DERATE=none the derate is set to 1.0 before anything is measured: its check figures must equal the
# model's (scripts/liberty_view.py compares them), which ties the measurement to write_timing_model's.
# Environment: KNOTROW_ODB, KNOTROW_SDC, KNOTROW_LIB, KNOTROW_RCX_RULES, KNOTROW_CORNER, KNOTROW_RC_FACTOR,
# KNOTROW_DERATE (sdc or none), KNOTROW_OUT (the corner's folder).

foreach name {KNOTROW_ODB KNOTROW_SDC KNOTROW_LIB KNOTROW_RCX_RULES KNOTROW_CORNER KNOTROW_RC_FACTOR KNOTROW_DERATE KNOTROW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "liberty: $name is not set" }
}
set corner $::env(KNOTROW_CORNER)
set mode $::env(KNOTROW_DERATE)
if {$mode ni {sdc none}} { error "liberty: KNOTROW_DERATE is $mode, not sdc or none" }
set out $::env(KNOTROW_OUT)
file mkdir $out

read_db $::env(KNOTROW_ODB)
foreach lib $::env(KNOTROW_LIB) { read_liberty $lib }

# Parasitics as the flow's corner timing takes them: extracted, then resistance and both capacitances scaled
source [file join [file dirname [info script]] corner_rc.tcl]
set spef $out/knotrow_ctrl_${corner}_$mode.spef
set factor $::env(KNOTROW_RC_FACTOR)
corner_rc $::env(KNOTROW_RCX_RULES) $factor $spef
set ::clock_tree_built 1
read_sdc $::env(KNOTROW_SDC)
read_spef $spef

if {$mode eq "none"} {
  set_timing_derate -early 1.0
  set_timing_derate -late 1.0
}
set_clock_latency -source 0.0 [get_clocks clk]

# the block's ports behind the macro's pins (cells/knotrow_macro.spice): the synchronous chip inputs, wake_clr_n
# (rst_n and pd through the wake switch) and the chip outputs; the array-side ports stay inside the macro
set chip_inputs [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest wake_clr_n}]
set chip_outputs [get_ports {response[*] valid ready}]
sta::unset_path_exceptions -from [get_ports wake_clr_n]
# The registers' clear-to-output arcs are disabled (their recovery and removal checks stay): the view has no
# clearing arcs, and the wake part reaches the outputs only through the gated part's clear, where a clock edge never
# lowers wake_done, so no path through a clear is a clock-to-output arc.
foreach cell [get_lib_cells */sg13g2_dfrbp*] {
  foreach output [get_lib_pins -of_objects $cell -filter "direction == output"] {
    set_disable_timing -from RESET_B -to [get_name $output] $cell
  }
}

if {$mode eq "none"} {
  write_timing_model -library_name knotrow_macro_$corner -cell_name knotrow_macro $out/raw.lib
}

set figures [open $out/figures_$mode.txt w]
puts $figures "corner $corner"
puts $figures "rc_factor $factor"
puts $figures "derate $mode"
puts $figures "period [get_property [get_clocks clk] period]"

proc ns {seconds} { return [format %.5f [expr {$seconds * 1e9}]] }
proc edge_name {mark} { return [expr {$mark eq "^" ? "rise" : "fall"}] }

# Check path ends from an input port: the data delay is the end's arrival less the port's own arrival (the SDC's
# input delay and its reference clock), as write_timing_model takes it with the port's arrival at 0.
proc port_checks {figures port} {
  set name [get_full_name $port]
  foreach rf {rise fall} {
    foreach side {max min} {
      set ends [find_timing_paths -${rf}_from $port -path_delay $side -group_path_count 100000 \
        -endpoint_path_count 1 -unique_paths_to_endpoint]
      foreach end $ends {
        if {![$end is_check]} continue
        set points [get_property $end points]
        set data [expr {[$end data_arrival_time] - [get_property [lindex $points 0] arrival] * 1e-9}]
        set latency [$end target_clk_delay]
        set margin [$end margin]
        set value [expr {$side eq "max" ? $data - $latency + $margin : $latency - $data + $margin}]
        set edge [edge_name [[$end target_clk_edge] transition]]
        puts $figures "check $name $rf [$end check_role] $edge [ns $value] [get_full_name [$end pin]]"
      }
    }
  }
}
foreach port $chip_inputs { port_checks $figures $port }

# Clock to output at the SDC's load on each output: the latest arrival less its launching edge's time, from the
# registers (iso_n's rise, timed from clk by its input delay, is the wake switch's, no pin of the macro's).
set half [expr {[get_property [get_clocks clk] period] / 2.0}]
foreach port $chip_outputs {
  set name [get_full_name $port]
  foreach launch {rise fall} {
    set ends [find_timing_paths -from [all_registers -${launch}_clock clk -clock_pins] -to $port -path_delay max \
      -group_path_count 100 -endpoint_path_count 2]
    foreach end $ends {
      set edge_time [expr {$launch eq "rise" ? 0.0 : $half * 1e-9}]
      puts $figures "output $name $launch [edge_name [$end end_transition]] [ns [expr {[$end data_arrival_time] - $edge_time}]]"
    }
  }
}

# Register to register, setup and recovery: the worst slack for each pair of launching and capturing edges
foreach launch {rise fall} {
  foreach capture {rise fall} {
    set from [all_registers -${launch}_clock clk -clock_pins]
    set to [concat [all_registers -${capture}_clock clk -data_pins] [all_registers -${capture}_clock clk -async_pins]]
    if {![llength $from] || ![llength $to]} continue
    set ends [find_timing_paths -from $from -to $to -path_delay max -group_path_count 1 -endpoint_path_count 1]
    foreach end $ends {
      puts $figures "register $launch $capture [ns [$end slack]] [get_full_name [$end pin]]"
    }
  }
}
close $figures

if {$mode eq "sdc"} {
  # minimum pulse widths: clk as the SDC has it; then wake_clr_n as a 10 ns probe clock (its pins' widths, with
  # the paths' rise and fall delays). Nothing else is timed after the probe exists.
  sta::set_report_path_digits 5
  create_clock -name probe_wake_clr_n -period 10 [get_ports wake_clr_n]
  set_propagated_clock [get_clocks probe_wake_clr_n]
  set report [open $out/mpw.rpt w]
  puts $report "clock clk period [get_property [get_clocks clk] period]"
  puts $report "clock probe_wake_clr_n period 10"
  close $report
  sta::redirect_file_append_begin $out/mpw.rpt
  sta::report_min_pulse_width_checks NULL 100000 0 1 [sta::scenes]
  sta::redirect_file_end
}
