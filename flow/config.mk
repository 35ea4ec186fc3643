# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of coeffshift_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = coeffshift_ctrl
export DESIGN_NICKNAME = coeffshift_ctrl
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/coeffshift_ctrl.sdc

# The cts hook sources the SDC again, and the flow unsets SDC_FILE by then.
export COEFFSHIFT_SDC     = $(SDC_FILE)

# The kit's full adders ripple at 0.8 ns a bit at the slow corner, which
# put the LMS stages 4.5 ns over clk. abc maps the sums faster on its own.
export ADDER_MAP_FILE :=

# abc recovers area on every path up to the longest one it maps, so in one
# flat netlist every adder ripples to the depth of the PRBS checker. These
# blocks are mapped each on its own, against its own longest path. Their
# names are as the slang front end elaborates them.
export SYNTH_KEEP_MODULES = coeffshift_codes$$coeffshift_ctrl.codes \
                           coeffshift_lms$$coeffshift_ctrl.lms \
                           coeffshift_train$$coeffshift_ctrl.train \
                           coeffshift_tail$$coeffshift_ctrl.tail \
                           coeffshift_regs$$coeffshift_ctrl.regs \
                           coeffshift_prbs$$coeffshift_ctrl.prbs \
                           coeffshift_align$$coeffshift_ctrl.word_align

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow corner, where the LMS stages bind. The
# platform sets LIB_FILES after this file is read, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Pins on the die edge broke met3 spacing to the last met4 strap's via
# stack with the default margin of 1 um. Padding and 40 % took the detailed
# router from 26 to 16 minutes against 45 % without padding.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 5
export PLACE_DENSITY    = 0.60

export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Left to itself, buffer_ports takes the kit's delay cell (clkdlybuf4s15_1,
# 0.4 to 0.5 ns at the slow corner) for every port, and the register read
# crosses two of them.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The floorplan step sources this in place of the platform's own file.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Timing repair and reports
# ------------------------------------------------------------------------------

# Port budgets count from the built tree, so repair waits for the cts hook,
# which sources the SDC again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# Repair after the tree and after global routing aims at 0.3 ns of setup
# slack. At 0.1 ns it stopped short of the register read, which then ended
# under 0.3 ns after the detailed route.
export SETUP_SLACK_MARGIN     = 0.3

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_reports.tcl

# The bench reads the corner reports, the DRC report and the antenna check
# alone, so the stock metrics of every step are left out.
export SKIP_REPORT_METRICS    = 1
