# Before timing-driven global placement, which starts with remove_buffers: the netlist's buffers (sg13g2_buf_* of the
# block's module, _464_ from eqb to preb in knotrow_ctrl_gated) are dont_touch, so that none is removed. Set only for
# the placement (flow/blocks/free_buffer.tcl clears it after): dont_touch also keeps an instance off the supply
# connections and the repairs' buffers off its pins (notes/ctrl-layout.md).
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "sg13g2_buf_*" [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
    lappend kept [$inst getName]
  }
}
puts "keep_buffer: dont_touch for global placement on [llength $kept] buffers: $kept"
