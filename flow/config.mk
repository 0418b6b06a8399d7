export DESIGN_NAME = baoslew_ctrl
export PLATFORM = sky130hd

# paths from this file, so that the flow can be started from any folder
CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(CTRL_ROOT)/rtl/baoslew_ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/flow/baoslew_ctrl.sdc

# yosys' own abc pass off; the flow's abc still maps to the kit's cells
export SYNTH_ARGS = -noabc

# a die this small needs its size given, because a utilisation target makes it too narrow for
# the platform's met4 straps (PDN-0185)
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# both timing corners in every repair step
SKY130HD_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired with a margin, because the flow times without the 5% derate
export HOLD_SLACK_MARGIN = 0.2
