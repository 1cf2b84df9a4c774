# Pin access runs once, in detailed routing
# The global route step would run it too (200 to 340 CPU s on rx_logic) only to refine
# its pin positions, and global_route routes rx_logic without it.
proc pin_access { args } {
  puts "pin_access left to detailed_route"
}
