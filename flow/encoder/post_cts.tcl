# The stock CTS step repairs against the constraints written before the tree
# existed. The SDC is read again with the tree marked as built, so that clocks
# are propagated, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
