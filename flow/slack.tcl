# Melora controller slack at one corner

# load the routed design
read_db $::env(MELORA_ODB)
read_liberty $::env(MELORA_LIB)

# constrain the built tree
set ::clock_tree_built 1
read_sdc $::env(MELORA_SDC)
set_propagated_clock [all_clocks]

# apply the sign-off derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Read the parasitics after the SDC: a load set later is timed wrongly until they are read again.
read_spef $::env(MELORA_SPEF)

# Refuse an unconstrained design: OpenSTA reports its slack as a huge number.
foreach side {max min} name {setup hold} {
  set slack [worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no constrained $name path"
  }
  puts [format "slack %s %.4f" $name $slack]
}
