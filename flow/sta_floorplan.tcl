# One OpenROAD session on the floorplan's database (2_floorplan.odb: synthesis at WC and the
# floorplan's own repair, no placement, no clock tree) with one library corner loaded, for the
# short flow bench (flow/flow.py syn, run through the flow's `make run` with CORNERS set to
# that one corner and its list of libraries). Clocks are ideal and nets have no parasitics:
# nothing is placed yet. Prints `rafter_sta NAME = VALUE` lines, then `rafter_sta done`;
# flow.py reads them and fails on any that is missing or not a number.
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL
source $::env(SCRIPTS_DIR)/read_liberty.tcl

proc put {name value} { puts "rafter_sta $name = $value" }

set corner $::env(CORNERS)
if {[llength $corner] != 1} { error "sta_floorplan.tcl: one corner a session, not '$corner'" }
set libs $::env([string toupper $corner]_LIB_FILES)
set tags {}
foreach f $libs {
    if {[regexp {_([A-Z]+VT_[A-Z]+)_} [file tail $f] -> t] && $t ni $tags} { lappend tags $t }
}

read_db $::env(RESULTS_DIR)/2_floorplan.odb
# The project's SDC in its one-corner form (the generated clock clk_w_o on the port), before
# the tree: ideal clocks, as the flow's stages up to the tree time them.
source $::env(RAFTER_SDC)
# The flow's electrical repair (repair_design, as its place stage runs it in 3_4 after the
# global placement), here with no wires, in this session only (nothing is written), so that a
# net that the floorplan leaves on a weak driver (a reset net on one inverter, in earlier RTL)
# does not stand for the design's worst path. Measured at 7c39cd1 with flow/flow.py syn
# --cores 1 and this script with and without the line: with it 1 cell resized, no buffer, worst
# setup +24.5 ps (u_lms.h2_o[0] -> u_dfe.thr_q[8]); without it +23.2 ps (u_rst_w.sync_q[1] ->
# u_lms's clock gate enable), no violation either way.
repair_design -verbose

put corner $corner
put libraries [join $tags " "]

# every register must have a clock, or its paths are not timed at all
set clocked {}
foreach clk [all_clocks] {
    foreach r [all_registers -clock $clk] { dict set clocked [get_full_name $r] 1 }
}
set regs [all_registers]
put registers [llength $regs]
put unclocked_registers [expr {[llength $regs] - [dict size $clocked]}]
put clocks [llength [all_clocks]]

foreach {side key} {max setup min hold} {
    set p [lindex [find_timing_paths -path_delay $side -sort_by_slack] 0]
    if {$p eq ""} { error "sta_floorplan.tcl: no $key path" }
    put ${key}_slack_ps [sta::format_time [$p slack] 3]
    put ${key}_from [get_full_name [get_property $p startpoint]]
    put ${key}_to [get_full_name [get_property $p endpoint]]
    put ${key}_violations [sta::endpoint_violation_count $side]
}
puts "---- worst setup paths ($corner, floorplan)"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
puts "---- worst hold paths ($corner, floorplan)"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_clock_min_period
puts "rafter_sta done"
