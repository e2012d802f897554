FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_HD_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

export DESIGN_NAME = seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq.sv
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_DIR)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_DIR)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# synthesis
# ABC reads its delay target in ps, and the flow would pass the SDC's period in ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1
export ADDER_MAP_FILE :=
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s*

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export DONT_BUFFER_PORTS = 1

# clock tree
# CTS is given the CLK port's net alone, whose one sink is u_clkin, so it builds no tree:
# u_clkin and u_cg drive their 7 and 10 sinks directly, and a CLK edge stays cheap to
# simulate in the whole-macro benches. No dummy loads: they would toggle with the clock,
# and the final report's image step stops on them.
export CTS_ARGS = -clk_nets CLK -dont_use_dummy_load -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# routing
export OR_SEED = 1

# netlist for the analog benches
# The platform names its own copy of the cells' CDL, so the kit's masters are forced.
override export CDL_FILE = $(SC_HD_DIR)/cdl/sky130_fd_sc_hd.cdl
