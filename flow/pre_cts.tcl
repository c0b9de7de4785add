# PRE_CTS_TCL of the flow (flow/flow.py sets it). The forwarded clock clk_w_o leaves through
# the output buffer that the place stage's buffer_ports put on every output. On the clock net
# clk_w, the tree builder takes a buffer that the resizer inserted (source type TIMING) for a
# clock buffer already there, skips the whole net (CTS-0105) and leaves clk_w unbuffered
# (1.3 ns at the slow corner for about 1300 flops). Marked as a buffer of the netlist, it is a
# load of clk_w like any other and the tree is built; post_cts.tcl then takes its input from
# the register tree. The port buffer keeps clk_w_o's generated clock on a net of its own (one
# clock a net: CTS-0114).
set block [ord::get_db_block]
set bterm [$block findBTerm clk_w_o]
if {$bterm eq "NULL"} { error "pre_cts.tcl: no port clk_w_o" }
set rafter_port_buf ""
foreach it [[$bterm getNet] getITerms] {
    if {[$it isOutputSignal]} { set rafter_port_buf [$it getInst] }
}
if {$rafter_port_buf eq ""
    || ![get_property [get_lib_cells -of_objects [get_cells [$rafter_port_buf getName]]] is_buffer]} {
    error "pre_cts.tcl: clk_w_o is not driven by a port buffer"
}
puts "pre_cts.tcl: clk_w_o's port buffer [$rafter_port_buf getName]\
      ([[$rafter_port_buf getMaster] getName], source [$rafter_port_buf getSourceType]) made NETLIST"
$rafter_port_buf setSourceType NETLIST
