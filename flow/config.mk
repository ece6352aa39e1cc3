# Place and route of qclk's control logic (top qclk_ctrl) on sky130hd with the stock
# OpenROAD-flow-scripts flow:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repository>/flow/config.mk [WORK_HOME=<folder>]
# flow/run.py runs it in a work folder outside the tracked tree and prints the figures.
# Every path below counts from this file's folder or from the repository, so a clone works
# wherever it lies.

QCLK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
QCLK_ROOT := $(patsubst %/,%,$(dir $(QCLK_FLOW)))

export DESIGN_NAME     = qclk_ctrl
export DESIGN_NICKNAME = qclk_ctrl
export PLATFORM        = sky130hd

# ---- synthesis: Yosys's built-in read_slang ---------------------------------------------------
# Every SystemVerilog file of rtl/ (a block added there is read without an edit here); the top
# is DESIGN_NAME, so a module that it does not instantiate is left out.
export VERILOG_FILES        = $(sort $(wildcard $(QCLK_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(QCLK_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
# Without -noabc the adders on sky130hd become slow ripple chains.
export SYNTH_ARGS           = -noabc

# ---- constraints ---------------------------------------------------------------------------
export SDC_FILE = $(QCLK_FLOW)/constraint.sdc
# The flow unsets SDC_FILE before clock tree synthesis; the hook after it reads this name.
export QCLK_SDC = $(QCLK_FLOW)/constraint.sdc

# ---- corners: the stock flow repairs one corner unless it is given both ------------------------
# The IP's supply is 1.8 V +/-5 % (1.71 to 1.89 V) at -20 to 105 C; these two views bound it.
# Slow: ss at 1.60 V, 0.11 V below the lowest supply, and 100 C. At these supplies the kit's
# cells are slower cold on rising edges (temperature inversion), but the supply outweighs
# that and the 5 C above 100 C. In one check of a routed run (an STA outside this flow) the
# worst reference path took 10.65 ns here; with the kit's ss views at -40 C it took 12.83 ns
# at 1.60 V and 9.20 ns at 1.76 V, so at most 10.34 ns at 1.71 V (the line between the two
# overstates a delay that falls ever more slowly with the supply); the view at -40 C and
# 1.60 V itself lies outside the range.
# Fast: ff at 1.95 V, 0.06 V above the highest supply, and -40 C; in the same check the kit's
# ff view at 100 C gave more hold slack (0.155 against 0.142 ns).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.1 ns above zero (the flow's nominal extraction against sign-off's
# min and max RC), setup to 0.05 ns.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ---- floorplan and placement ----------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# One free site on each side of every cell in detailed placement. Against none, at the same
# seed (two runs on a version of the logic before the reference monitor's miss count became a
# Johnson count): pin access took 84 s against 117 s, the first detailed route 257 s against
# 351 s, and the fb domain's worst path had 0.163 ns of slack at the slow corner against
# 0.007 ns.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- run ------------------------------------------------------------------------------------
# One thread: CI runs this beside seven other jobs. OR_SEED is the flow's only seed.
export NUM_CORES = 1
export OR_SEED   = 7

# ---- hooks ----------------------------------------------------------------------------------
# - Port budgets follow the clock tree (the SDC counts them from the registers' mean clock
#   arrival): the flow's own repair after the tree is skipped, and the hook after clock tree
#   synthesis marks the tree built, reads the SDC again, then repairs and legalises.
# - conb_1 (the tie cell) beside some cells breaks the layout rule npc.2: one site of padding
#   on each side of it before every legalisation (detailed placement, clock tree synthesis
#   and the repair after it, global route's repairs).
# - Antennas after global route: with the flow's own repair there (which may use jumpers),
#   detailed route still found a violation on a port's net, inserted a diode and ran the whole
#   detailed route again (over 2 minutes). The flow's repair is left out, and the hook after
#   global route repairs with diodes alone, at a 30 % margin on the ratios; the repair after
#   detailed route stays as it is.
# - The last hook writes each corner's worst paths (every clock and path group, setup and
#   hold) from the final extraction into the flow's reports (6_corners.rpt), and the reference
#   clock's latency to the registers at each corner (6_latency.rpt: the clock tree's insertion
#   delay, from which the port budgets count).
# The hooks are short Tcl files that this configuration writes into the work folder when make
# reads it ($(value ...) keeps each text as written).
QCLK_HOOKS := $(abspath $(or $(WORK_HOME),.))/qclk_hooks
$(shell mkdir -p $(QCLK_HOOKS))

define QCLK_PAD_TCL
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
endef

define QCLK_POST_CTS_TCL
set ::clock_tree_built 1
read_sdc $::env(QCLK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
endef

define QCLK_ANTENNA_TCL
repair_antennas -diode_only -ratio_margin 30 -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_diodes.log
endef

define QCLK_CORNERS_TCL
# one report a file: a title, then `==== corner NAME` and the commands' output for each corner,
# then `==== end` (flow/run.py reads each corner's part and fails on a file cut short)
proc qclk_by_corner {file title cmds} {
  set f [open $file w]
  puts $f $title
  close $f
  foreach c $::env(CORNERS) {
    set f [open $file a]
    puts $f "==== corner $c"
    close $f
    foreach cmd $cmds { eval "$cmd -scenes $c >> $file" }
  }
  set f [open $file a]
  puts $f "==== end"
  close $f
}
qclk_by_corner $::env(REPORTS_DIR)/6_corners.rpt "qclk per-corner timing, final extraction" {
  {report_checks -path_delay max -group_path_count 1 -format end -digits 3 -no_line_splits}
  {report_checks -path_delay min -group_path_count 1 -format end -digits 3 -no_line_splits}
}
qclk_by_corner $::env(REPORTS_DIR)/6_latency.rpt "qclk reference clock's latency to the registers per corner, final extraction" {
  {report_clock_latency -clock ref -digits 3}
}
endef

$(file >$(QCLK_HOOKS)/pad.tcl,$(value QCLK_PAD_TCL))
$(file >$(QCLK_HOOKS)/post_cts.tcl,$(value QCLK_POST_CTS_TCL))
$(file >$(QCLK_HOOKS)/antenna.tcl,$(value QCLK_ANTENNA_TCL))
$(file >$(QCLK_HOOKS)/corners.tcl,$(value QCLK_CORNERS_TCL))

export SKIP_CTS_REPAIR_TIMING            = 1
export POST_CTS_TCL                      = $(QCLK_HOOKS)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL              = $(QCLK_HOOKS)/pad.tcl
export PRE_CTS_TCL                       = $(QCLK_HOOKS)/pad.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(QCLK_HOOKS)/pad.tcl
export MAX_REPAIR_ANTENNAS_ITER_GRT      =
export POST_GLOBAL_ROUTE_TCL             = $(QCLK_HOOKS)/antenna.tcl
export POST_FINAL_REPORT_TCL             = $(QCLK_HOOKS)/corners.tcl
