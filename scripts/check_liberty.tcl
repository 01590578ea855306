# Reads the macro's Liberty view back with OpenSTA (sta) and times an instance of it: scripts/check_liberty.sh.
# Environment: KNOTROW_LIB_SLOW, KNOTROW_LIB_FAST (the two views), KNOTROW_MACRO_SPICE (cells/knotrow_macro.spice,
# whose .subckt line lists the macro's pins), KNOTROW_WORK (a scratch folder). Fails unless:
# - each file reads as the library knotrow_macro_slow or knotrow_macro_fast, holding the cell knotrow_macro;
# - the cell has every pin of the macro in its direction (response, valid, ready out; the rest in), no other signal
#   pin, and a pg_pin for each supply (vdd, vddc, vss);
# - at each corner, an instance clocked at 5 ns has a set-up and a hold check against clk on every input but clk,
#   rst_n and pd (start, selftest, each chal_* bit), and a clock-to-valid delay above 0 (and under the period);
# - the slow corner's clock to valid, ready and response[0] are each larger than the fast corner's.
# Prints 'liberty_check: pass' last when every check holds; any failure prints 'liberty_check: FAIL ...' and exits 1.

set failures 0
proc fail {text} { global failures; incr failures; puts "liberty_check: FAIL $text" }
proc done {} {
  global failures
  if {$failures} { puts "liberty_check: $failures failures"; exit 1 }
  puts "liberty_check: pass"
  exit 0
}

foreach name {KNOTROW_LIB_SLOW KNOTROW_LIB_FAST KNOTROW_MACRO_SPICE KNOTROW_WORK} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set"; done }
}
set files [dict create slow $::env(KNOTROW_LIB_SLOW) fast $::env(KNOTROW_LIB_FAST)]

# ---- the macro's pins, from its subcircuit: name_N is bit N of a bus when name_0 is a pin too
set spice [open $::env(KNOTROW_MACRO_SPICE)]
set subckt ""
while {[gets $spice line] >= 0} {
  if {[regexp {^\.subckt\s+knotrow_macro\s+(.*)$} $line -> subckt]} break
}
close $spice
if {$subckt eq ""} { fail "no .subckt knotrow_macro in $::env(KNOTROW_MACRO_SPICE)"; done }
set supplies {vdd vddc vss}
set pins {}
foreach node $subckt {
  if {$node in $supplies} continue
  if {[regexp {^(.*)_([0-9]+)$} $node -> base bit] && "${base}_0" in $subckt} { set node "$base\[$bit\]" }
  lappend pins $node
}
foreach supply $supplies {
  if {$supply ni $subckt} { fail "the subcircuit has no supply $supply" }
}
proc expected_direction {pin} {
  return [expr {[regexp {^(response\[[0-9]+\]|valid|ready)$} $pin] ? "output" : "input"}]
}

# ---- read both views
define_corners slow fast
dict for {corner file} $files {
  if {![file isfile $file]} { fail "$corner: no file $file"; continue }
  if {[catch {read_liberty -corner $corner $file} error]} { fail "$corner: $file does not read: $error"; continue }
  set text [read [set handle [open $file]]]
  close $handle
  foreach supply $supplies {
    if {![regexp "pg_pin\\(\"?$supply\"?\\)" $text]} { fail "$corner: no pg_pin $supply" }
  }
}
if {$failures} done

foreach corner {slow fast} {
  set cell [get_lib_cells -quiet knotrow_macro_$corner/knotrow_macro]
  if {$cell eq ""} { fail "$corner: no cell knotrow_macro in a library knotrow_macro_$corner"; continue }
  set found {}
  foreach port [get_lib_pins -quiet knotrow_macro_$corner/knotrow_macro/*] {
    set name [get_name $port]
    # a bus is listed by its name as well as by its bits
    if {[lsearch -glob $pins "$name\\\[*"] >= 0} continue
    lappend found $name
    if {$name ni $pins} { fail "$corner: pin $name is not a pin of the macro"; continue }
    set direction [get_property $port direction]
    if {$direction ne [expected_direction $name]} { fail "$corner: $name is $direction, not [expected_direction $name]" }
  }
  foreach pin $pins {
    if {$pin ni $found} { fail "$corner: no pin $pin" }
  }
}
if {$failures} done

# ---- an instance of the view, timed at each corner
set verilog $::env(KNOTROW_WORK)/knotrow_macro_top.v
file mkdir $::env(KNOTROW_WORK)
set buses {}
foreach pin $pins {
  if {[regexp {^(.*)\[([0-9]+)\]$} $pin -> base bit]} {
    dict set buses $base [expr {max($bit, [dict exists $buses $base] ? [dict get $buses $base] : 0)}]
  }
}
set ports {}
set declarations {}
set connections {}
set done_buses {}
foreach pin $pins {
  set base $pin
  set range ""
  if {[regexp {^(.*)\[([0-9]+)\]$} $pin -> base bit]} {
    if {$base in $done_buses} continue
    lappend done_buses $base
    set range "\[[dict get $buses $base]:0\] "
  }
  lappend ports $base
  lappend declarations "  [expected_direction $pin] $range$base;"
  lappend connections ".$base\($base\)"
}
set handle [open $verilog w]
puts $handle "module knotrow_macro_top ([join $ports {, }]);"
puts $handle [join $declarations "\n"]
puts $handle "  knotrow_macro u_macro ([join $connections {, }]);"
puts $handle "endmodule"
close $handle
read_verilog $verilog
link_design knotrow_macro_top

create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set inputs [lsearch -all -inline -not [get_ports -quiet *] [get_ports clk]]
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.0123 [all_outputs]

set delays {}
foreach corner {slow fast} {
  set checked 0
  foreach pin $pins {
    if {$pin in {clk rst_n pd} || [expected_direction $pin] ne "input"} continue
    foreach side {max min} role {setup hold} {
      set ends [find_timing_paths -corner $corner -to [get_pins u_macro/$pin] -path_delay $side -group_path_count 4]
      set roles {}
      foreach end $ends { if {[$end is_check]} { lappend roles [$end check_role] } }
      if {$role ni $roles} { fail "$corner: no $role check of $pin against clk" } else { incr checked }
    }
  }
  puts "liberty_check: $corner: $checked set-up and hold checks on the synchronous inputs"
  foreach port {valid ready response[0]} {
    set ends [find_timing_paths -corner $corner -rise_from [get_clocks clk] -to [get_ports $port] -path_delay max \
      -group_path_count 1]
    if {![llength $ends]} { fail "$corner: no arc from clk to $port"; continue }
    set delay [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
    dict set delays $corner $port $delay
    puts [format "liberty_check: %s: clock to %s %.4f ns" $corner $port $delay]
    if {$port eq "valid" && !($delay > 0.0 && $delay < 5.0)} { fail "$corner: clock to valid $delay ns" }
  }
}
foreach port {valid ready response[0]} {
  if {![dict exists $delays slow $port] || ![dict exists $delays fast $port]} continue
  set slow [dict get $delays slow $port]
  set fast [dict get $delays fast $port]
  if {!($slow > $fast)} { fail "clock to $port: slow $slow ns is not larger than fast $fast ns" }
}
done
