# conv_ctrl through the stock sg13g2_stdcell flow at 100 MHz

export DESIGN_NAME     = conv_ctrl
export DESIGN_NICKNAME = conv_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/conv_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_ROOT)/flow/conv_ctrl.sdc

# 100 MHz leaves nearly half the period, so synthesis maps for area
export ABC_AREA = 1

# Repair both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty limits the fanout to 8, the clock tree's too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing is repaired after the tree with the SDC read again, so the clock is propagated
# from then on
export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC               = $(SDC_FILE)
export POST_CTS_TCL           = $(CTRL_ROOT)/flow/post_cts.tcl

export MAKE_TRACKS   = $(CTRL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CTRL_ROOT)/flow/fastroute.tcl

# Decap cells placed after detailed routing are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread, so the flow's CPU time is its share of the machine
export NUM_CORES = 1
