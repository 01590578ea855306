# The macro's Liberty view at one corner, from the routed controller, in an openroad session of its own
# (scripts/liberty.sh runs it twice a corner: KNOTROW_DERATE=sdc, then KNOTROW_DERATE=none).
# The session is the flow's corner timing (flow/time_corners.tcl): the routed block, the corner's Liberty, the
# extracted RC scaled by the corner's factor, the committed SDC against the propagated tree. Then:
# - the SDC's false path from rst_n and pd is lifted, so that their recovery and removal at the synchronisers and
#   their clearing arcs to the outputs are timed (they stay asynchronous inputs: doc/datasheet.md, Liberty view);
# - write_timing_model writes the block's model (raw.lib). OpenSTA sets the SDC's port delays, loads and derates
#   aside while it does, so its figures carry no derate;
# - figures.txt: every set-up, hold, recovery and removal path end from each chip input and every clock-to-output
#   path end at the chip outputs, as the model measures them (data delay less the capturing clock's latency plus the
#   library's check; the output's arrival less its clock edge) but with the session's derate; the register-to-register
#   path ends that set the shortest period; and (KNOTROW_DERATE=sdc) the minimum pulse width checks of clk, and of
#   rst_n and pd with each made a probe clock, in mpw.rpt. scripts/liberty_view.py picks the worst of each.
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

# the macro's pins on the controller (cells/knotrow_macro.spice); the array-side ports stay inside the macro
set chip_inputs [get_ports {start chal_bg chal_mode chal_len[*] chal_rows[*] selftest rst_n pd}]
set chip_outputs [get_ports {response[*] valid ready}]
set clk_port [get_ports clk]
sta::unset_path_exceptions -from [get_ports {rst_n pd}]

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

# Clock to output at the SDC's load on each output: the latest arrival less its launching edge's time
set half [expr {[get_property [get_clocks clk] period] / 2.0}]
foreach port $chip_outputs {
  set name [get_full_name $port]
  foreach launch {rise fall} {
    set ends [find_timing_paths -${launch}_from [get_clocks clk] -to $port -path_delay max \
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
  # minimum pulse widths: clk as the SDC has it; then rst_n and pd each as a 10 ns probe clock (their pins'
  # widths, with the paths' rise and fall delays). Nothing else is timed after the probes exist.
  sta::set_report_path_digits 5
  create_clock -name probe_rst_n -period 10 [get_ports rst_n]
  create_clock -name probe_pd -period 10 [get_ports pd]
  set_propagated_clock [get_clocks {probe_rst_n probe_pd}]
  set report [open $out/mpw.rpt w]
  puts $report "clock clk period [get_property [get_clocks clk] period]"
  puts $report "clock probe_rst_n period 10"
  puts $report "clock probe_pd period 10"
  close $report
  sta::redirect_file_append_begin $out/mpw.rpt
  sta::report_min_pulse_width_checks NULL 100000 0 1 [sta::scenes]
  sta::redirect_file_end
}
