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

# The flow's final database with its SPEF. RAFTER_STA_STAGE (never set by flow.py: a short run
# while working on this script) names an earlier stage's database (2_floorplan, 3_place, 4_cts,
# ...), read without SPEF (a placed one with its wires estimated from the placement) and with
# ideal clocks; the log says which, and flow.py takes figures only from a session of 6_final
# with its SPEF.
set stage 6_final
if {[info exists ::env(RAFTER_STA_STAGE)] && $::env(RAFTER_STA_STAGE) ne ""} {
    set stage $::env(RAFTER_STA_STAGE)
}
read_db $::env(RESULTS_DIR)/$stage.odb
set spef [expr {$stage eq "6_final" ? "$::env(RESULTS_DIR)/6_final.spef" : ""}]
set placed [expr {$spef eq "" && [regexp {^[345]_} $stage]}]
if {$spef ne ""} { read_spef $spef }
if {$placed} {
    # a placed stage: its wires estimated from the placement (the platform's RC)
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -placement
}
# The project's SDC, with the tree built and one corner loaded: its one-corner form, with the
# generated clock clk_w_o on the port (see the SDC). The SPEF is read again after it (a load
# that the SDC sets is timed wrongly until then, signoff help timing).
set ::clock_tree_built [expr {$spef ne ""}]
source $::env(RAFTER_SDC)
if {$spef ne ""} {
    set_propagated_clock [all_clocks]
    read_spef $spef
}
put database [expr {$spef ne "" ? "6_final.odb with 6_final.spef" : $placed ? "$stage.odb with placement parasitics, ideal clocks" : "$stage.odb without SPEF, ideal clocks"}]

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
# The 8:16's hold multicycle (flow/rafter_core.sdc): what it names (48 pair_q flops, the D pins
# of the 48 word flops), and the worst hold and setup paths from the pair to the word, whose clock
# edges show where the exception moved the hold check (and that setup kept its own).
set mcp_from [get_cells -quiet {u_deser.pair_q*}]
set mcp_to [get_pins -quiet {u_deser.word_o*/D u_deser.word_q*/D}]
if {[llength $mcp_from] != 48 || [llength $mcp_to] != 48} {
    error "sta_corner.tcl: the 8:16's hold multicycle names [llength $mcp_from] pair and\
           [llength $mcp_to] word D pins, not 48 each (flow/rafter_core.sdc)"
}
puts "---- the 8:16's pair to word paths ($corner): 48 pair_q flops, 48 word D pins"
report_checks -path_delay min -from $mcp_from -to $mcp_to -format full_clock_expanded
report_checks -path_delay max -from $mcp_from -to $mcp_to -format full_clock_expanded
# and the worst hold path into the pair and into the word from anywhere else
report_checks -path_delay min -to $mcp_from -format full_clock_expanded
report_checks -path_delay min -to $mcp_to -format full_clock_expanded

# Power (the typical session only, flow.py gives it RAFTER_ACTIVITY_DIR): the switching activity
# of the logic bench itself (tb/logic_bench.py activity: rafter_core in Verilator, trained on the
# model), in three windows counted in word clocks, adapt (the LMS adapting), trained (the bus
# idle) and trained_chk_off (the same with the PRBS checker's clock off: CTRL.watch_off and
# chk_off). Per window:
#   - the ports: OpenSTA's read_vcd of the window's VCD, scope rafter_tb/dut (the bench's DUT);
#     in the flattened netlist only the top's ports have the names the VCD gives (u_lms/x is a
#     pin of an instance u_lms, which the flat netlist does not have);
#   - the registers: each flop of the netlist by its name, which Yosys takes from the RTL
#     register and bit (u_lms.inc_q[5]$_DFF_PN0_ is u_lms.inc_q[5]), its output pin set to that
#     bit's toggles and time high over the window from activity_WINDOW.txt (QN: the complement's
#     time high) with set_power_activity -pins;
#   - the tie cells' outputs: constant (density 0, duty 1 or 0);
#   - the nets that keep an RTL signal's name (Yosys names a net after the RTL wire it carries),
#     driven by a gate: that bit's activity on the driver pin, after a check of what OpenSTA
#     would have propagated there (check_*, and the power with registers and ports alone:
#     power_registers_only_w);
#   - every other pin: propagated by OpenSTA from those through the gates.
# No -global and no -input: in this OpenSTA -global overrides every other setting and every
# constant, and -input would stand for ports that the VCD has anyway.
# Printed a window: how many register outputs and nets got the bench's activity, how many output
# pins of each origin after propagation, the check, the power; and into
# sta_typical_cells.txt each cell's power in each window (in this loop's order, flow.py's
# CELLS_WINDOWS) with its pins' nets (flow.py's table by module).
proc read_activity {path} {
    set fh [open $path r]
    set tab [dict create]
    set head [dict create]
    while {[gets $fh line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} { continue }
        set f [split [string trim $line] " "]
        if {[llength $f] == 2} {
            dict set head [lindex $f 0] [lindex $f 1]
        } elseif {[llength $f] == 3} {
            dict set tab [lindex $f 0] [lrange $f 1 2]
        } else {
            error "sta_corner.tcl: $path: line '$line'"
        }
    }
    close $fh
    foreach k {window from_ps to_ps} {
        if {![dict exists $head $k]} { error "sta_corner.tcl: $path: no $k line" }
    }
    return [list [dict get $head window] [dict get $head from_ps] [dict get $head to_ps] $tab]
}

proc origin_of {pin} { return [lindex [get_property $pin activity] 2] }

if {$corner eq "typical"} {
    if {![info exists ::env(RAFTER_ACTIVITY_DIR)]} {
        error "sta_corner.tcl: the typical session needs RAFTER_ACTIVITY_DIR (the bench's activity)"
    }
    set adir $::env(RAFTER_ACTIVITY_DIR)
    array set keys {}
    set scene [sta::parse_scene keys]
    set regs [all_registers -cells]
    set leaves [get_cells *]
    set cell_power [dict create]
    foreach win {adapt trained trained_chk_off} {
        set vcd $adir/$win.vcd
        set table $adir/activity_$win.txt
        foreach f [list $vcd $table] {
            if {![file exists $f]} { error "sta_corner.tcl: $f missing" }
        }
        lassign [read_activity $table] twin from_ps to_ps tab
        if {$twin ne $win} { error "sta_corner.tcl: $table is window $twin, not $win" }
        set span [expr {double($to_ps - $from_ps)}]
        if {$span <= 0} { error "sta_corner.tcl: $table: window of $span ps" }
        put ${win}_window_ps [format %.0f $span]
        # the ports, by OpenSTA's own reader
        read_vcd -scope rafter_tb/dut $vcd
        set nvcd 0
        foreach port [all_inputs] {
            set o [lindex [get_property $port activity] 2]
            if {$o eq "vcd"} { incr nvcd }
        }
        put ${win}_input_ports [llength [all_inputs]]
        put ${win}_input_ports_from_vcd $nvcd
        # the registers, by name
        set nreg 0
        set nmatched 0
        set unmatched {}
        foreach r $regs {
            incr nreg
            set name [get_full_name $r]
            regsub {\$_[A-Za-z0-9_]+$} $name {} bit
            if {![dict exists $tab $bit]} {
                lappend unmatched $name
                continue
            }
            lassign [dict get $tab $bit] toggles high
            set density [expr {$toggles / $span}]
            set duty [expr {$high / $span}]
            set outs [get_pins -of_objects $r -filter "direction == output"]
            if {[llength $outs] == 0} { error "sta_corner.tcl: register $name has no output pin" }
            foreach q $outs {
                set pn [get_property $q lib_pin_name]
                set d [expr {[string match *N $pn] ? 1.0 - $duty : $duty}]
                set_power_activity -pins $q -density $density -duty [format %.6f $d]
            }
            incr nmatched
        }
        put ${win}_registers $nreg
        put ${win}_registers_from_bench $nmatched
        put ${win}_registers_unmatched [llength $unmatched]
        if {[llength $unmatched] > 0} {
            puts "rafter_sta_note registers with no RTL bit in $table: [lrange $unmatched 0 19]"
        }
        # tie cells: their outputs are constants (this OpenSTA gives them the default input
        # activity, origin "input", 0.1 transitions a clk_i period)
        set nties 0
        foreach c $leaves {
            set ref [get_property $c ref_name]
            if {![regexp {^TIE(HI|LO)} $ref -> level]} { continue }
            foreach q [get_pins -of_objects $c -filter "direction == output"] {
                set_power_activity -pins $q -density 0 -duty [expr {$level eq "HI" ? 1 : 0}]
            }
            incr nties
        }
        put ${win}_tie_cells_constant $nties
        # the propagation checked, before the named nets are set: the nets that keep an RTL name
        # and are driven by a gate, the propagated toggles against the bench's (summed)
        set named {}
        set bench 0.0
        set prop 0.0
        foreach net [get_nets *] {
            set nm [get_full_name $net]
            if {![dict exists $tab $nm]} { continue }
            set drv [get_pins -quiet -of_objects $net -filter "direction == output"]
            if {[llength $drv] != 1} { continue }
            if {[origin_of $drv] ne "propagated"} { continue }
            lappend named [list $drv $nm]
            set bench [expr {$bench + [lindex [dict get $tab $nm] 0]}]
            set prop [expr {$prop + [lindex [get_property $drv activity] 0] * $span * 1e-12}]
        }
        put ${win}_check_nets [llength $named]
        put ${win}_check_bench_toggles [format %.1f $bench]
        put ${win}_check_propagated_toggles [format %.1f $prop]
        set pw [sta::design_power $scene]
        put ${win}_power_registers_only_w [lindex $pw 3]
        # then those nets from the bench too (their driver pin; duty as the RTL bit's)
        foreach pair $named {
            lassign $pair drv nm
            lassign [dict get $tab $nm] toggles high
            set_power_activity -pins $drv -density [expr {$toggles / $span}] \
                -duty [format %.6f [expr {$high / $span}]]
        }
        put ${win}_nets_from_bench [llength $named]
        # origins of every leaf output pin, after propagation
        set origins [dict create]
        foreach c $leaves {
            foreach q [get_pins -of_objects $c -filter "direction == output"] {
                dict incr origins [origin_of $q]
            }
        }
        foreach o {user vcd propagated constant clock global input unknown} {
            set n [expr {[dict exists $origins $o] ? [dict get $origins $o] : 0}]
            put ${win}_output_pins_${o} $n
        }
        put ${win}_output_pins_all [tcl::mathop::+ 0 {*}[dict values $origins]]
        puts "---- power, window $win"
        report_power
        set pw [sta::design_power $scene]
        lassign [lrange $pw 0 3] internal switching leakage total
        put ${win}_power_internal_w $internal
        put ${win}_power_switching_w $switching
        put ${win}_power_leakage_w $leakage
        put ${win}_power_sequential_w [lindex $pw 7]
        put ${win}_power_combinational_w [lindex $pw 11]
        put ${win}_power_clock_w [lindex $pw 15]
        put ${win}_power_w $total
        set sum 0.0
        foreach c $leaves {
            set p [lindex [sta::instance_power $c $scene] 3]
            dict lappend cell_power [get_full_name $c] $p
            set sum [expr {$sum + $p}]
        }
        put ${win}_cells_power_w $sum
        # the named nets back to propagation, so that the next window's check sees them so
        foreach pair $named { unset_power_activity -pins [lindex $pair 0] }
    }
    # every cell: name, cell, reg or gate, power in adapt, trained and trained_chk_off (W),
    # then its pins as
    # PIN:DIRECTION[:clock]=NET
    set path [file normalize sta_typical_cells.txt]
    if {[info exists ::env(RAFTER_CELLS_FILE)]} { set path $::env(RAFTER_CELLS_FILE) }
    set fh [open $path w]
    puts $fh "# written by flow/sta_corner.tcl (typical session): cell lib_cell kind power_adapt_w power_trained_w power_trained_chk_off_w pins"
    puts $fh "# and the top's ports: port NAME DIRECTION"
    foreach port [get_ports *] {
        puts $fh "port [get_full_name $port] [get_property $port direction]"
    }
    set unconnected 0
    set regset [dict create]
    foreach r $regs { dict set regset [get_full_name $r] 1 }
    foreach c $leaves {
        set name [get_full_name $c]
        set kind [expr {[dict exists $regset $name] ? "reg" : "gate"}]
        set pins {}
        foreach p [get_pins -of_objects $c] {
            # a pin with no net (after the tree, get_nets can hand back a null net): left out
            set net [get_nets -quiet -of_objects $p]
            if {$net eq "" || [catch {get_full_name $net} netname]} { incr unconnected; continue }
            set dir [get_property $p direction]
            set tag "[get_property $p lib_pin_name]:$dir"
            if {[get_property $p is_register_clock]} { append tag ":clock" }
            lappend pins "$tag=$netname"
        }
        lassign [dict get $cell_power $name] pa pt pc
        puts $fh "$name [get_property $c ref_name] $kind $pa $pt $pc [join $pins { }]"
    }
    close $fh
    put cells_file [file tail $path]
    put cells_pins_without_net $unconnected
    put cells [llength $leaves]
}
puts "rafter_sta done"
