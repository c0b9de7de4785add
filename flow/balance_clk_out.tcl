# Sourced by post_cts.tcl, with the clock tree built and before the SDC is read again.
# Balance the forwarded clock by hand (signoff help closing): the tree builder gave clk_w_o's
# port buffer (pre_cts.tcl) a short tree of its own beside the register tree, so clk_w_o left
# the block earlier than the flops of clk_w take their edge, and every register-bus input
# would need that difference as hold delay. Its input is moved to the leaf net of the
# register tree nearest to it, so that clk_w_o leaves one port buffer after the registers'
# clock; the side tree, left without a load, is removed.
set block [ord::get_db_block]
set bterm [$block findBTerm clk_w_o]
set port_buf ""
foreach it [[$bterm getNet] getITerms] {
    if {[$it isOutputSignal]} { set port_buf [$it getInst] }
}
if {$port_buf eq ""} { error "balance_clk_out.tcl: clk_w_o has no driver" }
set buf_name [$port_buf getName]
set buf_in [get_pins -of_objects [get_cells $buf_name] -filter "direction == input"]
if {[llength $buf_in] != 1} { error "balance_clk_out.tcl: $buf_name is not a buffer" }
set side_net [get_nets -of_objects $buf_in]
lassign [$port_buf getLocation] bx by

# A leaf net behind one of the logic's clock gates (rtl/rafter_icg.sv, the kit's ICG cells)
# carries a gated clock: clk_w_o, the receiver's parallel clock, must not stop with it (the
# first run with the gates took its input from the LMS's gated tree, and the gate-level bench
# saw clk_w_o stand still until training enabled the LMS). A net is gated when the chain of
# its one-input drivers (the tree's buffers and inverters) meets an ICG before it ends at the
# divider's flop or a port.
proc rafter_gated {net} {
    for {set i 0} {$i < 64} {incr i} {
        set drv ""
        foreach it [$net getITerms] { if {[$it isOutputSignal]} { set drv [$it getInst] } }
        if {$drv eq ""} { return 0 }
        if {[string match ICG* [[$drv getMaster] getName]]} { return 1 }
        set in "NULL"
        set n_in 0
        foreach it [$drv getITerms] { if {[$it isInputSignal]} { set in [$it getNet]; incr n_in } }
        if {$n_in != 1 || $in eq "NULL"} { return 0 }
        set net $in
    }
    error "balance_clk_out.tcl: [$net getName]: no end of its driver chain within 64 stages"
}

# the leaf nets of clk_w's register tree: the nets at the clock pins of its registers, those
# behind a clock gate left out
set best ""
set gated 0
set best_d 1e30
set seen {}
foreach pin [all_registers -clock clk_w -clock_pins] {
    set net [get_nets -of_objects $pin]
    set name [get_full_name $net]
    if {[dict exists $seen $name]} continue
    dict set seen $name 1
    if {[rafter_gated [sta::sta_to_db_net $net]]} { incr gated; continue }
    foreach it [[sta::sta_to_db_net $net] getITerms] {
        if {![$it isOutputSignal]} continue
        lassign [[$it getInst] getLocation] x y
        set d [expr {abs($x - $bx) + abs($y - $by)}]
        if {$d < $best_d} { set best_d $d; set best $net }
    }
}
if {$best eq ""} { error "balance_clk_out.tcl: no ungated leaf net of clk_w's register tree" }
set side_name [get_full_name $side_net]
puts "balance_clk_out.tcl: $buf_name input from $side_name to leaf net [get_full_name $best]\
      ([dict size $seen] leaf nets, $gated of them behind a clock gate and left out;\
      [format %.1f [expr {$best_d / 1000.0}]] um away)"
disconnect_pin $side_name $buf_in
connect_pin [get_full_name $best] $buf_in

# remove the side tree: buffers whose output net has no load left
set net [sta::sta_to_db_net [get_nets $side_name]]
while {$net ne "NULL" && [$net getBTerms] eq ""} {
    set drv ""
    set loads 0
    foreach it [$net getITerms] {
        if {[$it isOutputSignal]} { set drv [$it getInst] } else { incr loads }
    }
    if {$loads > 0 || $drv eq "" || [$drv getSourceType] ne "TIMING"} break
    set in_net "NULL"
    foreach it [$drv getITerms] { if {[$it isInputSignal]} { set in_net [$it getNet] } }
    puts "balance_clk_out.tcl: removing [$drv getName] ([[$drv getMaster] getName]), left without a load"
    set net_name [$net getName]
    delete_instance [get_cells [$drv getName]]
    delete_net [get_nets $net_name]
    set net $in_net
}

# the netlist changed: the resizer's parasitics must be estimated again before it repairs
estimate_parasitics -placement
