# Encoder on sky130hd

ENCODER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

# Take the netlist of flow/synth.tcl in place of the stock synthesis, which maps the encoder in one
# ABC run, merges its NAND levels and missed setup by 0.16 ns at ss_n40C_1v60 once routed
export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SYNTH_NETLIST_FILES = $(ENCODER_ROOT)/build/encoder/encoder_synth.v
export SDC_FILE = $(ENCODER_ROOT)/flow/orfs/constraint.sdc

# Repair at the corners that the sign-off bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the X4 gates on D
export POST_SYNTH_TCL = $(ENCODER_ROOT)/flow/orfs/output_drive.tcl

# The SR rails drive the encoder's gates directly, and a port buffer would add a stage to the latency
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
