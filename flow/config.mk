# ==============================================================================
# config.mk -- pistil_ctrl in the stock sg13g2_stdcell flow
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = pistil_ctrl
export DESIGN_NICKNAME    = pistil_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/logic/pistil_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pistil_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# kit's own Liberty, slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too, so the 14 flip-flops
# take a root and two sink buffers. The block stays powered in sleep, and
# sg13g2_buf_1 leaks about 80 nA less at ff_hot than sg13g2_buf_16 for 6.5 ns
# more clock-to-output at ss_cold, far inside the macro's half cycle (note on
# the control clock tree).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1

# ports
# The macro drives the inputs and loads the outputs with 10 fF inside its own
# boundary, so a port buffer only adds a stage (6.5 ns at ss_cold).
export DONT_BUFFER_PORTS = 1

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
