# ============================================================================
# report.tcl   Routed sequencer: slack at each corner, derated
# ============================================================================

# Each corner is loaded alone, with the extracted parasitics of the routed
# design and the constraint file's 5% derate.
set results $::env(RESULTS)
set corner  $::env(CORNER)
set library $::env(LIBRARY)

read_liberty $library
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
