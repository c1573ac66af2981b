ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

TRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cortia_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_FLOW)/../cortia_trim.sv
export SDC_FILE = $(TRIM_FLOW)/cortia_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# a fixed die, because a tiny block on a die sized by utilisation routes slowly
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# repair and timing at both sign-off corners, not at the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
