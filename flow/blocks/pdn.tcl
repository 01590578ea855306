# The power grid of one controller block on one supply, no ring: Metal1 rails along the rows, TopMetal1 straps
# across them to the block's edge, which are its power pins (the domain's net, KNOTROW_POWER_NET, and vss), and the
# via stacks between. Straps' pitch and offset from KNOTROW_STRAP_PITCH and KNOTROW_STRAP_OFFSET.
set power $::env(KNOTROW_POWER_NET)
add_global_connection -net $power -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power $power -ground vss
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch $::env(KNOTROW_STRAP_PITCH) \
  -offset $::env(KNOTROW_STRAP_OFFSET) -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
