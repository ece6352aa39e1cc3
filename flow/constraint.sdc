# Constraints of qclk's control logic (top qclk_ctrl). Read flat, as sign-off reads the layout:
# every name is a port, a clock or a register's leaf pin, never a module's pin. Times in ns,
# capacitances in pF (the sky130hd Liberty's units).

# ---- clocks ---------------------------------------------------------------------------------
# The reference: 100 MHz.
# (The flow takes the first clock period written in this file, as text, for synthesis:
# keep it a number.)
create_clock -name ref -period 10.0 [get_ports clk]
set qclk_period(ref) 10.0
# The divided feedback. Over the control range that the band search and the locked loop use
# (vctrl at 0.5 V and above), the ring's highest frequency in the sign-off is 1381.1 MHz (ff, band
# 7, vctrl at 0.5 V; the band search meets no higher one), and the smallest ratio is 4: at most
# 345.3 MHz. It is constrained at 400 MHz, 15.8 % above that, which leaves room for a ring that
# runs faster than the one simulated (its mismatch) and is a round figure. Below 0.5 V, with the
# control pulled nearer ground (the loop does not do this in normal operation), the ring runs
# faster and fb can exceed 400 MHz (the datasheet's control-logic section, Clocks).
create_clock -name fb -period 2.5 [get_ports fb]
set qclk_period(fb) 2.5
# Margin for the clocks' jitter and for the flow's extraction against sign-off's.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- derates: 5 %, early and late, on cells and nets ------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- ports by group ---------------------------------------------------------------------------
# Written by groups from all_inputs and all_outputs, so that a port added to the RTL falls into
# its group without an edit here. Every input but the clocks, the reset and the comparators is
# taken as synchronous to the reference. Every output but the bus's read data is a wire to the
# analog core or a status pin, and is counted against the clock of the flops that launch it
# (found by get_fanin: ref_lost comes from an fb-domain flop).
proc qclk_names {ports} {
    set names {}
    foreach port $ports { lappend names [get_full_name $port] }
    return $names
}
proc qclk_ports_except {ports names} {
    set kept {}
    foreach port $ports {
        if {[lsearch -exact $names [get_full_name $port]] < 0} { lappend kept $port }
    }
    return $kept
}
# the ports, among the outputs given, that a flop clocked by the clock launches
proc qclk_launched_by {ports clock} {
    set clock_pins [qclk_names [all_registers -clock $clock -clock_pins]]
    set kept {}
    foreach port $ports {
        foreach start [get_fanin -to $port -flat -startpoints_only] {
            if {[lsearch -exact $clock_pins [get_full_name $start]] >= 0} {
                lappend kept $port
                break
            }
        }
    }
    return $kept
}
set qclk_rst      [get_ports rst_n]
set qclk_cmp      [get_ports {cmp_duty_i cmp_duty_q cmp_quad}]
set qclk_bus_out  [get_ports {prdata[*]}]
set qclk_sync_in  [qclk_ports_except [all_inputs -no_clocks] [qclk_names [concat $qclk_rst $qclk_cmp]]]
set qclk_core_out [qclk_ports_except [all_outputs] [qclk_names $qclk_bus_out]]
set qclk_fb_out   [qclk_launched_by $qclk_core_out fb]
set qclk_ref_out  [qclk_ports_except $qclk_core_out [qclk_names $qclk_fb_out]]

# Drive and load: a 4x buffer drives every input (the clocks too); the bus fabric loads prdata
# with 10 fF, the wires to the analog core and the gates there load the other outputs with 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $qclk_bus_out
set_load 0.020 $qclk_core_out

# Budgets count from the registers' mean clock arrival (before the tree: from the ideal clock).
source /opt/signoff/sdc.tcl
set qclk_at_ref [at_mean_arrival ref]

# The register bus (psel penable pwrite paddr pwdata in, prdata out) is synchronous to the
# reference: APB's PCLK is the reference clock. The master's outputs settle within 40 % of the
# period (4.0 ns) and hold at least 0.5 ns after the edge; prdata must reach the master 40 % of
# the period (its setup and the wires) before the next edge, and change no earlier than the
# edge.
set_input_delay {*}$qclk_at_ref -max [expr {0.4 * $qclk_period(ref)}] $qclk_sync_in
set_input_delay {*}$qclk_at_ref -min 0.5 $qclk_sync_in
set_output_delay {*}$qclk_at_ref -max [expr {0.4 * $qclk_period(ref)}] $qclk_bus_out
set_output_delay {*}$qclk_at_ref -min 0.0 $qclk_bus_out

# rst_n is asynchronous: it clears every flop of the reset synchroniser at once, and its release
# is synchronised there (2 flops), so a release next to an edge is tolerated. Its recovery and
# removal at the synchroniser are still timed, with the bus's budget (40 % of the period late,
# 0.5 ns early: a reset released from the reference's domain, as APB's PRESETn is, meets them),
# which keeps its wire bounded.
set_input_delay {*}$qclk_at_ref -max [expr {0.4 * $qclk_period(ref)}] $qclk_rst
set_input_delay {*}$qclk_at_ref -min 0.5 $qclk_rst

# The comparators' decisions (cmp_duty_i cmp_duty_q cmp_quad) come from comparators clocked by
# cmp_clk, which a reference-domain flop of this block drives; a decision near balance
# regenerates for an unbounded time, so each enters through a 2-flop synchroniser and is read 3
# reference cycles after the cmp_clk edge that took it. They are timed as inputs of the
# reference's domain with the bus's budget (40 % of the period late, 0.5 ns early): that bounds
# the wires into the first flop and keeps its hold check; a later decision only makes the first
# flop metastable, which the second absorbs.
set_input_delay {*}$qclk_at_ref -max [expr {0.4 * $qclk_period(ref)}] $qclk_cmp
set_input_delay {*}$qclk_at_ref -min 0.5 $qclk_cmp

# Outputs to the analog core (en hold band ratio icp ixt qxt qdt det_en det_chop cmp_clk) and the
# status outputs (locked lost_lock lock_fail cal_done cal_fail ref_lost, and any output added):
# nothing there samples them on a clock of this block, but each must settle well inside the
# cycle it was set in. 30 % of the launching clock's period is left for the wires to the core and
# their loads (3.0 ns of the reference's, 0.75 ns of fb's); none may change before the edge.
set_output_delay {*}$qclk_at_ref -max [expr {0.3 * $qclk_period(ref)}] $qclk_ref_out
set_output_delay {*}$qclk_at_ref -min 0.0 $qclk_ref_out
if {[llength $qclk_fb_out]} {
    set qclk_at_fb [at_mean_arrival fb]
    set_output_delay {*}$qclk_at_fb -max [expr {0.3 * $qclk_period(fb)}] $qclk_fb_out
    set_output_delay {*}$qclk_at_fb -min 0.0 $qclk_fb_out
}

# ---- crossings between fb and ref -------------------------------------------------------------
# The fb domain's 6-bit Johnson counter (u_lockdet jc) is sampled by flops on the falling edge of
# clk (s0); a sample is coherent when the bits reach s0 within one fb period of each other. So
# every path from a flop of one clock to a flop of the other is bounded by the fb period, from
# the launching flop's clock pin to the capturing flop's data pin (clock latencies ignored; the
# capturing flop's setup counts). The same bound covers the reference monitor's Gray count
# (falling edge of clk) into its synchroniser on fb, whose bits must arrive within one reference
# period of each other, and any later flop-to-flop path between the two clocks.
# No hold check across the domains: the clocks have no phase relation, and a sample taken one
# edge early or late is the state before or after that edge.
set_max_delay $qclk_period(fb) -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_max_delay $qclk_period(fb) -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# Asynchronous set and reset pins of flops that the other domain drives keep the same bound of
# one fb period (the max delays above cover them: a recovery check between the clocks is a path
# from one clock to the other) and have no removal check across the domains (the hold false
# paths above): their assertion is asynchronous, and their release is taken by a synchroniser
# or is harmless, but the wires stay bounded.
# - The fb domain's flops take the reference domain's synchronised reset. A release next to an
#   fb edge can only let a flop start one edge late: the Johnson counter leaves its reset state
#   by bit 0 alone (its other bits shift in zeros), so that shifts its first count by one edge;
#   the monitor's Gray-count synchroniser resamples at the next edge, and its miss count, which
#   acts only after 16 edges in a row, starts one edge later.
# - The reference domain's flops that an fb-domain flag clears asynchronously: the reference
#   monitor's ref_ok chain (3 flops, cleared while ref_lost is high, released through the chain
#   by clk); the pins that ref_ok drives (the lock detector's windows, hold, det_en) are timed
#   in the reference's domain, their release coming from that chain's last flop.
