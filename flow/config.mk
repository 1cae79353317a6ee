# ============================================================================
# config.mk  OpenROAD flow settings of the sram16x16 control
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = control
export DESIGN_NICKNAME    = sram16x16_control
export PLATFORM           = sky130hd

# The RTL is SystemVerilog and instantiates sky130_fd_sc_hd__dlclkp_1 by name,
# so it is read by Yosys's built-in slang frontend.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/control.sdc

# Delay cells are kept out, as in the project's own synthesis. The port
# buffers would otherwise be clkdlybuf4s15_1, and dlygate4sd3_1 fails the
# transistor models' check at ss and -40 C.
export DONT_USE_CELLS    += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* \
                            sky130_fd_sc_hd__dlymetal*

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 50 ps to spare, since the routed wire moves it after
# the last repair.
export HOLD_SLACK_MARGIN  = 0.05

# The macro's top level buffers the control's loaded outputs itself, and the
# netlist that the transistor benches simulate has no port buffers, so the
# flow adds none either.
export DONT_BUFFER_PORTS  = 1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The tree is built on clk_data's 16 registers alone. On clk (the two clock
# gates) and clk_access (6 registers) it would add two buffers, about 0.6 ns
# at the slow corner, to clock to en.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -clk_nets clk_data

# Timing is repaired after the tree by the project's own hook, which reads
# the SDC again with propagated clocks. The flow unsets SDC_FILE before that
# stage, so the hook takes its path from CONTROL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/post_cts.tcl
export CONTROL_SDC        = $(SDC_FILE)
