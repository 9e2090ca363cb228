SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rf_sequencer
export DESIGN_NICKNAME = rf_sequencer
export PLATFORM = sky130hd

# the clock gates stay the kit's own cells, so their simulation model is not read
export VERILOG_FILES = $(SEQ_ROOT)/rtl/rf_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# At 1.6 V the kit's cells are slower cold than hot (dfrtp_1 and inv_1 by 4 % and 24 % against
# ss_100C_1v60), and the macro's slow corner is at 0 C, so the slow corner is the cold table.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The paths into the falling-edge registers have half a period (3.125 ns), and synthesis maps
# against the typical Liberty, which is about 2.5 times faster than the slow one.
export ABC_CLOCK_PERIOD_IN_PS = 1250
export ADDER_MAP_FILE :=

# every pin of the macro already passes through a kit buffer of its own
export DONT_BUFFER_PORTS = 1

# Trees are built only behind the five clock gates. A tree ahead of the gates would run at every
# tick and took 10 of 25 uW at the low-power activity.
export CTS_ARGS = -clk_nets {run_clk sample_clk read_clk write_clk wake_clk} \
    -buf_list sky130_fd_sc_hd__clkbuf_8 -sink_clustering_enable -sink_clustering_size 30 \
    -sink_clustering_max_diameter 100 -dont_use_dummy_load -repair_clock_nets

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# The kit's deck flags npc.2 where a conb_1 sits against some cells, so every cell gets a site
# of room at legalisation.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the figures come from flow/figures.tcl, one corner at a time
export SKIP_REPORT_METRICS = 1
