# After global placement: the netlist's buffers kept by flow/blocks/keep_buffer.tcl are free again (the repairs may
# resize them among the buffers).
set freed 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    $inst setDoNotTouch 0
    incr freed
  }
}
puts "free_buffer: dont_touch cleared on $freed instances"
