# wake_seq on sky130hd, stock flow

OWN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(OWN_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(OWN_DIR)/wake_seq.sdc

# slow and fast corners, both repaired and reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the power grid's met4 and met5 straps are 27 um apart, so the core takes two of each
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
