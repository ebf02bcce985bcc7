# Stock OpenROAD flow (sky130hd) for the control logic midrune_ctrl.
# flow/flow.py passes PROJECT_ROOT as an absolute path; the flow resolves relative paths under its own tree.
export DESIGN_NAME = midrune_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/midrune_sync.sv \
                       $(PROJECT_ROOT)/rtl/midrune_edge_count.sv \
                       $(PROJECT_ROOT)/rtl/midrune_window.sv \
                       $(PROJECT_ROOT)/rtl/midrune_regs.sv \
                       $(PROJECT_ROOT)/rtl/midrune_seq.sv \
                       $(PROJECT_ROOT)/rtl/midrune_track.sv \
                       $(PROJECT_ROOT)/rtl/midrune_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/midrune_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# At 35% the routed pins on the right edge kept 10 met3 spacing errors against VSS; 30% and 40% routed clean,
# and 40% times better at the slow corner
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# Repair at the slow and the fast corner, with room left for the 5% derate of the sign-off timing
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Let ABC build the adders and comparators for speed instead of ripple chains of the kit's full adders
export ADDER_MAP_FILE :=
