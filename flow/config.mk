# The calibration logic in OpenROAD-flow-scripts, sky130hd as installed (DESIGN_CONFIG of flow/run.sh).

BALUN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BALUN_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME        = balun_cal
export DESIGN_NICKNAME    = balun_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(BALUN_FLOW)/../rtl/balun_cal.sv
export SDC_FILE           = $(BALUN_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the SDC is in ns; abc takes its target in ps
export ABC_CLOCK_PERIOD_IN_PS = 50000

# CORNERS
# Supply 1.62-1.98 V, -40..85 C; the kit's views nearest outside it. Slow: ss, 1.60 V,
# -40 C (at 1.60 V its -40 C view is slower than its 100 C one). Fast: ff, 1.95 V (its
# highest), -40 C. flow/run.sh times the routed block with these two, one at a time.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BALUN_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BALUN_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.2 ns at both corners, room for the routed parasitics
export HOLD_SLACK_MARGIN = 0.2
# The SDC counts port delays from the ideal clock edge, not from the built tree, so the
# stock repair after CTS stands (no POST_CTS_TCL).

# FLOORPLAN
# 56 flip-flops and their logic, about 3000 um2 after synthesis; 45 pins on the edges
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.60

# ROUTE
export NUM_CORES = 2
