# timing repair after the tree

# Read the SDC again with the tree built, so that the port delays count from the
# registers' mean clock arrival, then repair and legalise.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
