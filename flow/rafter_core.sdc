set clk_period 666.7
# rafter_core on ASAP7: units are the kit's, ps and fF. The line above must stay the first
# `set clk_period` of this file: the flow's ABC step takes its period from it with sed.
#
# Clocks (rtl/rafter_core.sv): clk_i is ckw, the lane's 1.5 GHz word clock. rafter_clkdiv2
# divides it by two in its flop div_q, whose output goes through the kit buffer
# u_clkdiv.u_clkbuf.u_buf (BUFx4_ASAP7_75t_R, instantiated by rtl/rafter_clkbuf.sv with
# RAFTER_KIT_CLKBUF defined) to the 750 MHz word clock clk_w. clk_w also leaves as clk_w_o,
# the receiver's parallel clock, to which data_o, data_valid_o, trained_o, fail_o, cal_o,
# idle_o, trim_o and the register bus are timed.

create_clock -name clk_i -period $clk_period [get_ports clk_i]

# The word clock, on the kit buffer's output after the divider's flop. Not on the flop's own
# Q: a generated clock there crashed the tree builder on one build (signoff help closing) and
# let the place stage's buffer removal delete the buffer on another (the flow notes). It is a
# clock created on an inner pin, and it is true: div_q toggles on every rising edge of clk_i
# (rtl/rafter_clkdiv2.sv), and the buffer does not invert.
create_generated_clock -name clk_w -source [get_ports clk_i] -divide_by 2 \
    [get_pins {u_clkdiv.u_clkbuf.u_buf/Y}]

# The forwarded clock: clk_w leaves through the output port clk_w_o (an assign in
# rafter_core), so the outputs and the register bus are timed against its edge at that pin.
# True: the port carries clk_w itself, through the port buffer that the flow takes from a leaf
# of clk_w's tree (flow/pre_cts.tcl, flow/balance_clk_out.tcl).
# With more than one library corner in a session (the flow's own stages: CORNERS = slow fast),
# OpenSTA gives a generated clock the slow corner's latency up to its divider at the fast corner
# too (signoff help closing), and no reconvergence credit between clk_w and a clock of its own
# on clk_w_o: every port path then showed a false hold miss of up to 300 ps, and one run of the
# flow put 2312 hold buffers on them. There the ports are timed against clk_w's own arrival at
# the pin clk_w_o (-reference_pin): the same edge at the same pin, as one clock. With one corner
# loaded (the bench's sessions, as signoff times), the generated clock clk_w_o stands.
set rafter_corners [expr {[info exists ::env(CORNERS)] ? [llength $::env(CORNERS)] : 1}]
if {$rafter_corners == 1} {
    create_generated_clock -name clk_w_o -source [get_pins {u_clkdiv.u_clkbuf.u_buf/Y}] \
        -master_clock clk_w -divide_by 1 [get_ports clk_w_o]
}

# Once the tree is built, the clocks are propagated (reading the SDC again makes them ideal).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates, 5 % early and late on cells and nets: two commands, since
# `-early 0.95 -late 1.05` in one fails with STA-0110 in this OpenSTA.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Uncertainty: a margin for the jitter of ckw and of the divided clock (the bench's phases are
# ideal, so no figure of the lane sets it) and for what the flow's parasitics leave out; the
# flow notes' 30 ps for setup and 10 ps for hold.
set_clock_uncertainty -setup 30 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Drivers and loads: each input driven as by a kit BUFx4, which stands for the lane's
# demultiplexer outputs and a host's bus drivers outside this block; each output into 10 fF
# (the lane's trim and cal inputs or a user's flop, with wire).
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 10 [all_outputs]

# Port budgets of the ports timed to clk_w_o count from that clock at the pin (a forwarded
# clock: signoff help timing). signoff's sdc.tcl gives at_mean_arrival, which is `-clock CLK`
# for a clock that reaches no register, as clk_w_o, and a -reference_pin at the registers' mean
# arrival for one that does, once the tree is built; used here so that a register clocked by
# clk_w_o would be caught by it. In the flow's sessions of two corners, clk_w at the pin
# clk_w_o (see the forwarded clock above), once the tree is built: before it, clocks are ideal
# and the pin adds nothing, and an input delay with a reference pin is best not replaced when
# the SDC is read again after the tree (sdc.tcl: OpenSTA crashes some time after).
source $::env(RAFTER_SIGNOFF_TCL)
if {$rafter_corners == 1} {
    set at_clk_w_o [at_mean_arrival clk_w_o]
} elseif {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set at_clk_w_o [list -clock clk_w -reference_pin [get_ports clk_w_o]]
} else {
    set at_clk_w_o [list -clock clk_w]
}

# code_i: the lane's two demultiplexers (spice/demux4.sp) change their outputs one clock-to-q
# after ckw rises, from TSPC flops (spice/tspc_dff.sp, measured with a 0.5 fF load on q):
# clock-to-q 8.0 ps at the least (ff, q rising) and 17.4 ps at the most (ss, q falling).
# Their ckw is the net that is clk_i here, so these delays count from the clock at the pin
# (-clock clk_i, no reference pin: pin timing), not from the mean arrival at the registers
# after this block's clock tree, which would leave that tree's latency out of the hold check.
set codes [get_ports {code_i[*]}]
set_input_delay -clock clk_i -max 17.4 $codes
set_input_delay -clock clk_i -min 8.0 $codes

# The register bus is synchronous to clk_w_o: a host clocked by clk_w_o drives reg_addr_i,
# reg_wdata_i and reg_we_i from its flops (blocks.md). Budget from the edge at clk_w_o: at most
# 300 ps (the host's clock-to-q, its tree and the wire back), at least 20 ps (one flop's
# clock-to-q).
set bus_in [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set_input_delay {*}$at_clk_w_o -max 300 $bus_in
set_input_delay {*}$at_clk_w_o -min 20 $bus_in

# Outputs, all flops of the clk_w domain, captured by the receiver's user on the next rising
# edge of clk_w_o: 300 ps of the word period left to the user's setup, tree and wire; its hold
# needs the data to change no earlier than the clock at the pins (-min 0).
# In the flow's sessions of two corners (clk_w at the pin, see above) the outputs' hold earns
# the reconvergence credit of the clock path that the register and the pin share, which the
# generated clock clk_w_o of the one-corner sessions does not get (about 18 ps at fast on one
# run; on another the flow closed an output at its 10 ps hold margin and the fast session found
# it 0.5 ps short). There the outputs' hold is timed 20 ps harder (-min -20), so that the flow
# repairs it for the one-corner check; the one-corner sessions keep -min 0.
set outs [get_ports {data_o[*] data_valid_o trained_o fail_o cal_o idle_o trim_o[*] reg_rdata_o[*]}]
set_output_delay {*}$at_clk_w_o -max 300 $outs
set_output_delay {*}$at_clk_w_o -min [expr {$rafter_corners == 1 ? 0 : -20}] $outs

# The 8:16's crossing into clk_w (rtl/rafter_deser.sv): pair_q loads only at the falling edge
# of clk_i just before each rising edge of clk_w (its enable load_q, the divider's phase), so it
# holds for two clk_i periods, until one and a half periods after that clk_w edge. The timer
# sees a falling-edge launch at every clk_i period (an enable is data) and checks hold against
# the falling edge half a period after the clk_w edge; the hold multicycle of one clk_i period
# (-start: the launching clock's periods) moves that check to the falling edge at which pair_q
# really changes next. The clock gates make clk_w's tree later than clk_i's by more than half a
# period at SS, so an 8:16 whose crossing changed at every falling edge (as up to 60dc33a) got
# hold buffers on its 48 word bits: 336 in the CI run of 15aedce. Setup
# keeps its check, from that falling edge to the clk_w edge half a period later. True: the RTL
# stops any simulation in which the pair loads at another falling edge (rafter_deser's check,
# run by every logic bench run), and the pair's flops feed nothing but word_q's.
# Synthesis names the word's flops after the port they drive (u_deser.word_o[i]$_DFF_PN0_)
# and their tie cells after them, so the exception ends at the D pins of either name;
# flow/sta_corner.tcl fails a session in which it does not name 48 pair flops and 48 word D pins.
set_multicycle_path -hold 1 -start -from [get_cells {u_deser.pair_q*}] \
    -to [get_pins -quiet {u_deser.word_o*/D u_deser.word_q*/D}]

# rst_ni is asynchronous: it asserts every reset flop at once and is released through the
# synchronisers inside (rafter_rst_sync, rafter_rst_fall). It goes only to the asynchronous
# reset pins of five flops: the two of u_rst_fast, the one of u_rst_fall and the two of
# u_rst_w. Its assertion keeps a bound, one ckw period from the pin to each of them. The
# release's removal (hold) check is false: when rst_ni rises, only u_rst_fast's first flop has
# a 1 at its D (d_i = 1), and its second flop takes up a metastable first one; the other four
# have 0, their reset value, at D (their D comes from flops that are still in reset), so an
# early or late release changes none of them.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]
