export DESIGN_NAME     = mobdram_seq
export DESIGN_NICKNAME = mobdram_seq
export PLATFORM        = sky130hd

export VERILOG_FILES        = ../../rtl/mobdram_seq.sv
export VERILOG_INCLUDE_DIRS = ../../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = ../../flow/constraint.sdc

# Timed and repaired at both library corners, not only the platform's typical one (signoff help closing).
# VDD is 1.62 to 1.98 V and the die 0 to 70 C: the slow corner is the kit's ss at 1.60 V and 100 C,
# the fast one its ff at 1.95 V and -40 C, the pair signoff takes for sky130hd.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow Liberty, with a target of 0.7 ns for the logic between flip-flops
# (2.5 ns less 0.8 ns of clock to output, 0.3 ns of setup, the uncertainty and room for buffers):
# against the platform's typical Liberty ABC takes or4 cells that need 1.15 ns at the slow corner.
# override: the platform's config.mk, read after this file, sets LIB_FILES to its typical Liberty.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 700
# ORs and NORs of three and four inputs stack three or four PMOS: 0.7 to 1.15 ns at the slow corner.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* \
    sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__nor3_* sky130_fd_sc_hd__nor3b_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_*

# About 130 cells from synthesis and 300 after repair: a small core, loose enough for the 43 pins
# and a quick route.
export CORE_UTILIZATION  = 25
export PLACE_DENSITY     = 0.50
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.10
# A plain buffer at every port: left to choose, the resizer takes a delay cell (clkdlybuf4s15_1,
# 0.4 ns at the slow corner) for each input and output.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2
export NUM_CORES        ?= 2
export OR_SEED           = 1
