export DESIGN_NAME = post
export DESIGN_NICKNAME = post
export PLATFORM = sky130hd

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))../rtl/post.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))post.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair both corners, not only the typical one
# the slow cells leave the least setup slack at -40 C and the fast ones the least hold slack at 100 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
