# POST_CTS_TCL of the flow (flow/flow.py sets it), with the clock tree built. First the
# forwarded clock is balanced by hand (balance_clk_out.tcl); then the SDC is read again, since
# its port budgets follow the tree (signoff help timing), and timing is repaired here: the
# flow's own repair after CTS is off (SKIP_CTS_REPAIR_TIMING = 1). SDC_FILE is erased after
# synthesis, so the SDC comes in as RAFTER_SDC.
set ::clock_tree_built 1
source [file join [file dirname [info script]] balance_clk_out.tcl]
source $::env(RAFTER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
