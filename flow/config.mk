export DESIGN_NAME = leyra_cal
export DESIGN_NICKNAME = leyra_cal
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(LEYRA_ROOT)/rtl/leyra_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LEYRA_ROOT)/flow/constraint.sdc

# CORNERS AND MARGINS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN, PLACEMENT, CTS
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_LAST_GASP = 1
