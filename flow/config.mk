# DESIGN
# Make runs in a work folder outside the repository, so weaver.flow passes the root as WEAVER_ROOT.
ifeq ($(WEAVER_ROOT),)
  $(error WEAVER_ROOT is not set; run the flow through python3 -m weaver.flow)
endif

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd
export VERILOG_FILES = $(WEAVER_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(WEAVER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow is ss at 1.60 V and 100 C, fast is ff at 1.95 V and -40 C: the kit's sets nearest the
# 1.62 to 1.98 V supply, each at the temperature that makes it slowest or fastest.
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 3300 um2 of cells after routing, some 40 % of the core.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100

# RUN
# One core and a fixed seed: sign-off runs this beside many simulations, and a run must repeat.
export NUM_CORES = 1
export OR_SEED = 1
