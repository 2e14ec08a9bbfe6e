FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM        = asap7
export DESIGN_NAME     = anktune_ctrl
export DESIGN_NICKNAME = anktune_ctrl

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sigma_delta.sv \
                            $(FLOW_DIR)/../rtl/integral_path.sv \
                            $(FLOW_DIR)/../rtl/anktune_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow library, and every repair and report sees both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export IO_CONSTRAINTS    = $(FLOW_DIR)/io.tcl
export PLACE_DENSITY     = 0.50

# ROUTING
# Global routing counts on half of each layer's tracks, where the platform's own script gives it three
# quarters, so that fewer nets reach the detailed router crowded onto M2 and M3. With no script the
# clock nets route on the signal layers, M2 to M7. That keeps the thousand one-sink nets from the clock
# inverters that the flow clones beside the negative-edge flops on M2 and M3, instead of climbing to M4.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.5

# REPAIR
# Repair stops at the worst 5% of failing endpoints and skips the last gasp, which bounds the
# run time when a constraint is wrong. The slack is reported as found.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# PORTS
# Only inputs get a buffer. The bank codes leave a dither flop for the banks within half a dither
# period, and a port buffer would add a stage to that path.
export BUFFER_PORTS_ARGS = -inputs

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
