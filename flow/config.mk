export DESIGN_NAME = nutclk_ctrl
export DESIGN_NICKNAME = nutclk_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# package first
export VERILOG_FILES = $(ROOT_DIR)/rtl/nutclk_pkg.sv \
                       $(ROOT_DIR)/rtl/nutclk_sync.sv \
                       $(ROOT_DIR)/rtl/nutclk_reset_sync.sv \
                       $(ROOT_DIR)/rtl/nutclk_count.sv \
                       $(ROOT_DIR)/rtl/nutclk_registers.sv \
                       $(ROOT_DIR)/rtl/nutclk_sequencer.sv \
                       $(ROOT_DIR)/rtl/nutclk_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/nutclk_ctrl.sdc

# slow and fast liberty, as sign-off times them
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# modest die, moderate utilisation
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# short run
export NUM_CORES = 2
export SKIP_LAST_GASP = 1
