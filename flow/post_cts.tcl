# Melora controller repair after the clock tree

# Read the constraints again on the built tree, so that the ports count from the mean clock arrival. The flow
# has unset SDC_FILE by this stage, so the path comes in MELORA_SDC.
set ::clock_tree_built 1
read_sdc $::env(MELORA_SDC)
estimate_parasitics -placement

# repair setup and hold
repair_timing_helper

# legalise the repaired cells
detailed_placement
check_placement -verbose
