set ::clock_tree_built 1
read_sdc $::env(SMD_SDC)
estimate_parasitics -placement
repair_timing_helper

# stby_sync and pass_done can move on the very edge that raises ckdiv, so their short paths
# need delay. The joint repair above refuses any that costs setup slack while other setup
# paths still fail, so hold is repaired once more on its own.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose

detailed_placement
check_placement -verbose
