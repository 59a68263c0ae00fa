# Jujcap deskew register, ORFS design
JUJCAP_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = jujcap_deskew
export DESIGN_NICKNAME = deskew
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(JUJCAP_ROOT)/rtl/jujcap_deskew.sv
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(JUJCAP_ROOT)/flow/deskew.sdc

# slow and fast corners from the kit
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of 100 um and 20 um between core and die, far more than the cells take.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# tracks on the cells' grid
export MAKE_TRACKS   = $(JUJCAP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(JUJCAP_ROOT)/flow/fastroute.tcl

# clock tree under Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Fill with fill cells alone, because the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
