# One OpenROAD session on the flow's final database with one library corner loaded, as signoff
# times (run by flow/flow.py through the flow's `make run`, with CORNERS set to that one
# corner and its list of libraries). Prints `rafter_sta NAME = VALUE` lines, then
# `rafter_sta done`; flow.py reads them and fails on any that is missing or not a number.
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL
source $::env(SCRIPTS_DIR)/read_liberty.tcl

proc put {name value} { puts "rafter_sta $name = $value" }

set corner $::env(CORNERS)
if {[llength $corner] != 1} { error "sta_corner.tcl: one corner a session, not '$corner'" }
set libs $::env([string toupper $corner]_LIB_FILES)
set tags {}
foreach f $libs {
    if {[regexp {_([A-Z]+VT_[A-Z]+)_} [file tail $f] -> t] && $t ni $tags} { lappend tags $t }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
# The project's SDC, with the tree built and one corner loaded: its one-corner form, with the
# generated clock clk_w_o on the port (see the SDC). The SPEF is read again after it (a load
# that the SDC sets is timed wrongly until then, signoff help timing).
set ::clock_tree_built 1
source $::env(RAFTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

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

foreach {side key} {max setup min hold} {
    set p [lindex [find_timing_paths -path_delay $side -sort_by_slack] 0]
    if {$p eq ""} { error "sta_corner.tcl: no $key path" }
    put ${key}_slack_ps [sta::format_time [$p slack] 3]
    put ${key}_from [get_full_name [get_property $p startpoint]]
    put ${key}_to [get_full_name [get_property $p endpoint]]
    put ${key}_violations [sta::endpoint_violation_count $side]
}
puts "---- worst setup paths ($corner)"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
puts "---- worst hold paths ($corner)"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_clock_min_period

# Power at the lane's toggle rate (flow.py's ACTIVITY): each code bit changes with probability
# 1/2 at each ckw edge; every other pin, the word logic, with probability 1/2 at each word
# clock (a random word a word clock, which the data path sees; logic that holds still, as the
# trims and the register block while data flows, is counted as toggling too, so this is an
# upper estimate); the register bus and rst_ni are static; the clocks toggle twice a period.
# Activities are counted a clk_i period here: OpenSTA's -global took the fastest clock's period
# whatever -clock said. (Propagated from the inputs alone, the word clock's registers came out
# static; seeded at their outputs and propagated through the gates, the adder trees compounded
# it to 40 mW: neither is used.)
set codes [get_ports {code_i[*]}]
set others {}
foreach p [all_inputs -no_clocks] { if {[lsearch -exact $codes $p] < 0} { lappend others $p } }
set per_clk_i [expr {[get_property [get_clocks clk_i] period] / [get_property [get_clocks clk_w] period]}]
set_power_activity -global -clock clk_i -activity [expr {$::env(RAFTER_ACTIVITY_WORD) * $per_clk_i}]
set_power_activity -input_ports $codes -activity $::env(RAFTER_ACTIVITY_CODES) -clock clk_i
set_power_activity -input_ports $others -activity 0
report_power
# what OpenSTA propagated: the mean activity of the registers' outputs of each clock, in
# transitions a period of that clock
foreach clk {clk_i clk_w} {
    set period [get_property [get_clocks $clk] period]
    set sum 0.0
    set n 0
    foreach pin [all_registers -clock $clk -output_pins] {
        set sum [expr {$sum + [lindex [get_property $pin activity] 0]}]
        incr n
    }
    if {$n == 0} { error "sta_corner.tcl: no register outputs of $clk" }
    put activity_${clk}_registers [format %.4f [expr {$sum / $n * $period * 1e-12}]]
}
array set keys {}
lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total
put power_internal_w $internal
put power_switching_w $switching
put power_leakage_w $leakage
put power_w $total
puts "rafter_sta done"
