# The routed block's parasitics at a corner, for flow/time_corners.tcl (the flow's corner timing) and flow/liberty.tcl
# (the Liberty view): extracted with the platform's nominal rules, then resistance, coupling and ground capacitance
# scaled alike by the corner's factor (the kit's RC corners lie about 11 % either side), written and read back.
proc corner_rc {rules factor spef} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $spef
  read_spef $spef
}
