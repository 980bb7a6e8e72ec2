# vcsel_ctrl on sky130hd: the OpenROAD-flow-scripts design configuration of the lane's logic
# (the plan, sections Logic and Flow). The product alone: CHK = 0 leaves prbs_chk, the bench's
# checker, out. flow/run.py runs it from the RTL to the final GDS in a fresh folder:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=... finish drc
# Nothing of ORFS or of the kit is copied into the project.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export FLOW_HOME ?= /opt/orfs/flow
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
  $(error FLOW_HOME=$(FLOW_HOME) holds no OpenROAD-flow-scripts Makefile: set FLOW_HOME to ORFS's flow folder)
endif
export PDK_ROOT ?= /opt/pdk
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = vcsel_ctrl
export DESIGN_NICKNAME = vcsel_ctrl
export PLATFORM        = sky130hd

# The RTL: rtl/simrun.py's VCSEL_CTRL (the one source list of the logic), less prbs_chk.sv.
PYTHON ?= python3
export VERILOG_FILES := $(foreach f,$(shell cd $(PROJECT)/rtl && $(PYTHON) -c \
  "from simrun import VCSEL_CTRL; print(' '.join(s for s in VCSEL_CTRL if s != 'prbs_chk.sv'))"),$(PROJECT)/rtl/$(f))
ifeq ($(strip $(VERILOG_FILES)),)
  $(error no RTL source list: rtl/simrun.py's VCSEL_CTRL could not be read)
endif
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
# SystemVerilog with a package: Yosys's built-in slang front end reads every file at once.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_TOP_PARAMS  = CHK 0
# -noabc: no ABC inside Yosys's own synth pass, whose early mapping turned sky130hd's adders into
# ripple chains (the machine's notes); the flow's ABC maps the netlist afterwards.
export SYNTH_ARGS          = -noabc
# No full-adder cells: at ss_n40C_1v60 an fa_1 takes 1.3 ns from input to SUM, and the loop's
# 12 x 6 products (modloop S3) went 13.4 ns through five of them in a row; mapped to gates they
# take 10.9 ns before sizing (docs: the project's failure notes).
export ADDER_MAP_FILE :=
# No mux cells: at ss_n40C_1v60 a mux4 takes 1.4 ns and a mux2 0.7 to 1.1 ns, where the gates ABC
# maps the same selection to take 0.3 to 0.5 ns; with them the table reads (modloop S2, the register
# read-back) missed 100 MHz at that corner by up to 0.9 ns before placement.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4 \
  sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8
# ABC's delay target, the clk100 period (the flow would otherwise parse it out of the SDC, whose
# periods are Tcl variables).
export ABC_CLOCK_PERIOD_IN_PS = 10000

export SDC_FILE  = $(FLOW_DIR)/vcsel_ctrl.sdc
# The flow unsets SDC_FILE after synthesis; the post-CTS hook reads the SDC again under this name.
export VCSEL_SDC = $(FLOW_DIR)/vcsel_ctrl.sdc

# Liberty corners. The chip's supply is 1.8 V +-5 % (1.71 to 1.89 V) from -40 to 85 C. The kit's
# nearest libraries outside that box: ss at 1.60 V (below 1.71) and ff at 1.95 V (above 1.89), each
# at -40 and 100 C. At 1.60 V the ss cells are slower cold than hot (temperature inversion: a
# flop and five gates took 2.40 ns at -40 C, 2.17 ns at 100 C), and ff is fastest cold at 1.95 V
# (0.644 against 0.654 ns): the flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and flow/sta.tcl
# signs off at all four (both temperatures of each) so that the hot ends are seen too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
ifeq ($(wildcard $(SLOW_LIB_FILES))$(wildcard $(FAST_LIB_FILES)),)
  $(error no sky130_fd_sc_hd Liberty under $(LIBDIR): set PDK_ROOT to the kit's root)
endif
# Synthesis maps with the slow library, the corner that binds setup (the platform's tt otherwise;
# with CORNERS set, OpenROAD reads only the two above).
override export LIB_FILES = $(SLOW_LIB_FILES)

# Hold repaired to 0.1 ns beyond zero: flow/sta.tcl extracts afresh with the kit's minimum RC at
# the fast corner, which the flow's estimate does not use.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
# Slew and load repaired to 20 % inside Liberty's limits: after routing, the kit's maximum RC put one
# gate 0.04 ns over its slew limit at ss_n40C_1v60 in the first run.
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20

# Port budgets count from the clock tree's mean arrival ('signoff help closing'): no repair at CTS
# itself; flow/post_cts.tcl reads the SDC again once the tree is built and repairs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Antenna diodes with a 30 % margin on the global routes (flow/post_grt.tcl gives the reason).
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# Floorplan (the reasons in the project's failure notes and flow/run.py's summary).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
# One free site each side of every cell: abutting cells' li1 pins fought over the same met1
# landings, and the detailed router's pin access took twice as long on rows of abutting cells.
# The padded cells need a density of at least 0.60.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY     = 0.65

# Less of met1 and met2 for global routing (flow/fastroute.tcl gives the reason). The worst fifth
# of the nets by slack take precedence in the global router's rip-up, so that the narrower layers
# send the other nets round, not those.
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 \
  -critical_nets_percentage 20 -verbose

# The detailed router's one seed.
export OR_SEED = 42

# No IR-drop analysis in the final report: the bench reads none of it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export NUM_CORES ?= $(shell nproc)
