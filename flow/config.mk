# munco_cal through the OpenROAD flow (ORFS, $FLOW_HOME) on sky130hd at 5 MHz.
# Read by ORFS's Makefile as DESIGN_CONFIG; flow/run_flow.sh runs it with every work folder
# (WORK_HOME) in the run folder, never in this tree or under $FLOW_HOME.
MUNCO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = munco_cal
export DESIGN_NICKNAME = munco_cal
export PLATFORM        = sky130hd

# SystemVerilog (logic, always_ff) through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MUNCO_FLOW)/../rtl/munco_cal.sv
export SDC_FILE      = $(MUNCO_FLOW)/constraint.sdc

# The stock flow repairs one corner: give it both ends. Slow: ss, 1.60 V, 100 C (the kit's
# nearest to ss_hot's 1.62 V, 125 C; it has no ss Liberty above 100 C); fast: ff, 1.95 V,
# -40 C (the nearest to ff_cold's 1.98 V). Synthesis maps at the platform's tt Liberty.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired to 0.1 ns above zero at both corners: the final parasitics (OpenRCX) differ
# from the estimates that repair works on.
export HOLD_SLACK_MARGIN = 0.1

# 27 registers and about 110 gates: 40% of the core in cells
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# sky130hd: conb_1 beside some cells breaks npc.2; pad it before every legalisation
export PRE_DETAIL_PLACE_TCL = $(MUNCO_FLOW)/conb_padding.tcl
export PRE_CTS_TCL          = $(MUNCO_FLOW)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(MUNCO_FLOW)/conb_padding.tcl
