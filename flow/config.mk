export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(BAOQEN_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(BAOQEN_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both. The cold slow corner is the slower
# one at 1.60 V, and the cold fast corner has the least hold slack.
KIT_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# FLOORPLAN
# About forty cells after repair. The die is large enough to hold one met4 and one met5 strap of the stock grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# CONB_1 PADDING
# A tie cell beside some cells breaks npc.2, so it gets a site of padding on each side
# before every legalisation.
export PRE_GLOBAL_PLACE_TCL            = $(BAOQEN_ROOT)/flow/padding.tcl
export PRE_RESIZE_TCL                  = $(BAOQEN_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL            = $(BAOQEN_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                     = $(BAOQEN_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BAOQEN_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(BAOQEN_ROOT)/flow/padding.tcl
