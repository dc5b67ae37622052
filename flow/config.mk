# ctrl_logic on the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2
export DESIGN_NAME = ctrl_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ctrl_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Fixed die for about ten gates. With CORE_UTILIZATION the stock grid stops on
# PDN-0185, and its TopMetal ring has no place inside the macro anyway, so the
# block gets its own grid (Metal1 rails, Metal4 stripes).
export DIE_AREA  = 0 0 30 30
export CORE_AREA = 3.84 3.78 26.4 26.46
export PDN_TCL   = $(DESIGN_DIR)/pdn.tcl
export PLACE_DENSITY = 0.35

# repair at both sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
