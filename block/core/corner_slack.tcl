# worst setup and hold slack of the routed block with one corner's Liberty and the flow's
# extracted parasitics; the flow itself times the block at tt only
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "block timing %s: worst setup slack %.3f ns, worst hold slack %.3f ns" \
  $::env(CORNER) $setup $hold]
