# rodivo overlay hook, sourced before every stage of the flow that may change the netlist.
#
# The block is its structural netlist as written: the TSPC paths are sized by hand, and the
# library has no buffer for the resizer or the clock tree to insert. The commands that would
# add, remove or resize cells therefore print a line and change nothing. The flow still
# places, routes, extracts and times the block.
foreach command {repair_design repair_timing clock_tree_synthesis repair_clock_inverters
                 buffer_ports remove_buffers eliminate_dead_logic} {
  if {[info commands ::$command] ne "" && [info commands ::rodivo_flow_$command] eq ""} {
    rename ::$command ::rodivo_flow_$command
    proc ::$command {args} [list puts "rodivo: $command not run, the block keeps its netlist"]
  }
}
if {[info exists ::env(RODIVO_DESIGN_HOOK)] && $::env(RODIVO_DESIGN_HOOK) ne ""} {
  source $::env(RODIVO_DESIGN_HOOK)
}
