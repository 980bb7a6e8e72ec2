# ------------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of vcsel_ctrl on sky130hd
# ------------------------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

# ---- flow and kit -------------------------------------------------------------------------------
export FLOW_HOME ?= /opt/orfs/flow
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
  $(error FLOW_HOME=$(FLOW_HOME) holds no OpenROAD-flow-scripts Makefile: set FLOW_HOME to ORFS's flow folder)
endif
export PDK_ROOT ?= /opt/pdk
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design -------------------------------------------------------------------------------------
export DESIGN_NAME     = vcsel_ctrl
export DESIGN_NICKNAME = vcsel_ctrl
export PLATFORM        = sky130hd

# RTL: rtl/simrun.py's VCSEL_CTRL list, less prbs_chk.sv
PYTHON ?= python3
export VERILOG_FILES := $(foreach f,$(shell cd $(PROJECT)/rtl && $(PYTHON) -c \
  "from simrun import VCSEL_CTRL; print(' '.join(s for s in VCSEL_CTRL if s != 'prbs_chk.sv'))"),$(PROJECT)/rtl/$(f))
ifeq ($(strip $(VERILOG_FILES)),)
  $(error no RTL source list: rtl/simrun.py's VCSEL_CTRL could not be read)
endif
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl

# ---- synthesis ----------------------------------------------------------------------------------
# Yosys's built-in slang front end reads every file at once, for the package.
export SYNTH_HDL_FRONTEND     = slang
# CHK = 0 builds the product alone, leaving out prbs_chk, the bench's checker.
export VERILOG_TOP_PARAMS     = CHK 0
# Yosys's own synth pass runs without ABC, because its early mapping turned sky130hd's adders into
# ripple chains. The flow's ABC maps the netlist afterwards.
export SYNTH_ARGS             = -noabc
# No full-adder cells, because at ss_n40C_1v60 an fa_1 takes 1.3 ns from input to SUM. The loop's
# 12 x 6 products (modloop S3) took 13.4 ns through five in a row, and 10.9 ns as gates before
# sizing.
export ADDER_MAP_FILE        :=
# No mux cells, because at ss_n40C_1v60 a mux4 takes 1.4 ns and a mux2 0.7 to 1.1 ns, against 0.3 to
# 0.5 ns for ABC's gates. With them the table reads (modloop S2, the register read-back) missed
# 100 MHz at that corner by up to 0.9 ns before placement.
export DONT_USE_CELLS        += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4 \
  sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8
# No three-input majority or parity cells either, because at ss_n40C_1v60 a maj3 takes 0.9 to
# 1.0 ns and an xor3 about 1.1 ns. ABC chained seven to twelve maj3 in the bias loop's compares and
# the tables' differences, whose routed paths missed setup by up to 0.9 ns.
export DONT_USE_CELLS        += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
  sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
  sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4
# ABC's delay target is set here because the SDC's periods are Tcl variables that the flow cannot
# parse. It is 6.5 ns rather than clk100's 10 ns, because ABC's delay model leaves out the flops'
# clock-to-output (1.2 ns at ss_n40C_1v60), their setup, the wires and the clock uncertainty. At
# 10 ns it left the interpolators' 13-bit differences as ripple chains, and the routed logic missed
# setup by 2.2 ns.
export ABC_CLOCK_PERIOD_IN_PS = 6500

# ---- constraints --------------------------------------------------------------------------------
export SDC_FILE  = $(FLOW_DIR)/vcsel_ctrl.sdc
# The flow unsets SDC_FILE after synthesis, so the post-CTS hook reads the SDC under this name.
export VCSEL_SDC = $(FLOW_DIR)/vcsel_ctrl.sdc

# ---- Liberty corners ----------------------------------------------------------------------------
# The chip runs at 1.71 to 1.89 V from -40 to 85 C. The kit's nearest libraries outside that box are
# ss at 1.60 V and ff at 1.95 V, each at -40 and 100 C, and both are at their worst cold: ss through
# temperature inversion (a flop and five gates took 2.40 ns at -40 C, 2.17 ns at 100 C) and ff by
# 0.644 against 0.654 ns. The flow repairs at -40 C, and flow/sta.tcl signs off at both ends.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
ifeq ($(wildcard $(SLOW_LIB_FILES))$(wildcard $(FAST_LIB_FILES)),)
  $(error no sky130_fd_sc_hd Liberty under $(LIBDIR): set PDK_ROOT to the kit's root)
endif
# Synthesis maps with the slow library, which binds setup, in place of the platform's tt. With
# CORNERS set, OpenROAD reads only the two above.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ---- repair margins -----------------------------------------------------------------------------
# Hold is repaired to 0.1 ns beyond zero, because flow/sta.tcl extracts with the kit's minimum RC at
# the fast corner, which the flow's estimate does not use.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
# Slew and load are repaired to 20 % inside Liberty's limits, because after routing the kit's
# maximum RC put one gate 0.04 ns over its slew limit at ss_n40C_1v60 in the first run.
export SLEW_MARGIN        = 20
export CAP_MARGIN         = 20

# ---- clock tree and hooks -----------------------------------------------------------------------
# No repair at CTS itself, because port budgets count from the built tree's mean arrival.
# flow/post_cts.tcl reads the SDC again once the tree is built and repairs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
# antenna diodes at a 30 % margin on the global routes
export POST_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/post_grt.tcl

# ---- floorplan and placement --------------------------------------------------------------------
# The bias loop's table registers and their read-back overflowed global routing at 40 % and 0.65
# (met1 159 %, met2 120 %). At 25 % and 0.45 no layer overflowed.
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
# One free site each side of every cell, because abutting cells' li1 pins fought over the same met1
# landings and the detailed router's pin access took twice as long on rows of abutting cells.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY                      = 0.45

# ---- routing ------------------------------------------------------------------------------------
# Global routing gets less of met1 and met2 (flow/fastroute.tcl). The worst fifth of the nets by
# slack go first in the rip-up, so that the narrower layers send the other nets round, not those.
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 \
  -critical_nets_percentage 20 -verbose
# detailed router's seed
export OR_SEED           = 42

# ---- final report -------------------------------------------------------------------------------
# No IR-drop analysis, which the bench does not read
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
# No stage metrics (report_metrics' timing and power reports), which the bench does not read either
export SKIP_REPORT_METRICS = 1

export NUM_CORES ?= $(shell nproc)
