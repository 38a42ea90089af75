export DESIGN_NAME     = dcf
export DESIGN_NICKNAME = dcf
export PLATFORM        = sky130hd

DCF_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(DCF_FLOW)/../../rtl/dcf.sv
export SDC_FILE      = $(DCF_FLOW)/constraint.sdc

# CORNERS
# The kit's slowest and fastest views bracket the modulator's ss_cold and ff_hot corners.
SKY130_LIB       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core stands 10 um inside the die. With the utilization's 1 um margin the pins on met3 met the grid's vias,
# and detailed routing took eight minutes to clear the spacing errors.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# REPORTS
export POST_FINAL_REPORT_TCL = $(DCF_FLOW)/corners.tcl
