# The launch of the array's controls from the routed controller, for the benches that drive the core from sources
# (benches/read_split.sp through benches/controller_launch.inc): for each control port, report_arrival at the data
# input of the last cell those benches simulate (the isolation and2 of preb, eqb, wl_en, wen and saen; the
# register's output of wd, the addresses and en_b), and the mean clock arrival at the registers. Sourced by
# flow/time_corners.tcl after the SDC and SPEF; writes $out/launch.rpt.

# The driver of a net: its one output pin, or the block's input port that drives it; the pin behind a chain of the
# flow's buffers; the cell driving a port.
proc launch_driver {net} {
  set drivers [concat [get_pins -quiet -of_objects $net -filter "direction == output"] \
    [get_ports -quiet -of_objects $net -filter "direction == input"]]
  if {[llength $drivers] != 1} { error "launch: net [get_full_name $net] has [llength $drivers] drivers" }
  return [lindex $drivers 0]
}
proc launch_root {pin} {
  while {[get_ports -quiet [get_full_name $pin]] eq ""
         && [string match "sg13g2_buf_*" [get_property [get_cells -of_objects $pin] ref_name]]} {
    set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    set pin [launch_driver [get_nets -of_objects $input]]
  }
  return $pin
}
proc launch_cell {port} {
  return [get_cells -of_objects [launch_root [launch_driver [get_nets $port]]]]
}
proc launch_source {pin} {
  return [get_full_name [launch_root [launch_driver [get_nets -of_objects $pin]]]]
}

set isolated {preb eqb wl_en wen saen}
set registered {wd addr_a[0] addr_a[1] addr_a[2] addr_a[3] addr_b[0] addr_b[1] addr_b[2] addr_b[3] en_b}

# The isolation gates share their enable (the port iso_n, split by the flow's buffers): the input whose source is
# common to all five is the enable, the other the data.
set gates {}
foreach port $isolated {
  set cell [launch_cell $port]
  if {[get_property $cell ref_name] ne "sg13g2_and2_1"} {
    error "launch: $port leaves through [get_property $cell ref_name] [get_full_name $cell], not an isolation and2_1"
  }
  dict set gates $port $cell
}
set common {}
foreach port $isolated {
  set nets {}
  foreach pin [get_pins -of_objects [dict get $gates $port] -filter "direction == input"] {
    lappend nets [launch_source $pin]
  }
  if {$port eq [lindex $isolated 0]} {
    set common $nets
  } else {
    set kept {}
    foreach net $common { if {$net in $nets} { lappend kept $net } }
    set common $kept
  }
}
if {[llength $common] != 1} { error "launch: the isolation gates share [llength $common] input nets, not one enable" }
if {[lindex $common 0] ne "iso_n"} { error "launch: the isolation gates' enable comes from [lindex $common 0], not iso_n" }

set report [open $out/launch.rpt w]
puts $report "mean_clock_arrival [format %.4f [mean_clock_arrival clk]]"
close $report
foreach port [concat $isolated $registered] {
  if {$port in $isolated} {
    set pins [get_pins -of_objects [dict get $gates $port] -filter "direction == input"]
    set data {}
    foreach pin $pins {
      if {[launch_source $pin] ne [lindex $common 0]} { lappend data $pin }
    }
  } else {
    set cell [launch_cell $port]
    if {![string match "sg13g2_dfr*" [get_property $cell ref_name]]} {
      error "launch: $port leaves through [get_property $cell ref_name], not a register"
    }
    set data [get_pins -of_objects $cell -filter "direction == output"]
  }
  if {[llength $data] != 1} { error "launch: $port has [llength $data] data pins" }
  set report [open $out/launch.rpt a]
  puts $report "launch $port [get_full_name [lindex $data 0]]"
  close $report
  sta::redirect_file_append_begin $out/launch.rpt
  report_arrival -digits 4 [get_full_name [lindex $data 0]]
  sta::redirect_file_end
}
