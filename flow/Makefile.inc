SEQ_FLOW_BUILD := build/flow
SEQ_RESULTS := $(SEQ_FLOW_BUILD)/results/sky130hd/rf_sequencer/base
SEQ_SYNTH_NETLIST := $(SEQ_RESULTS)/1_2_yosys.v
SEQ_ROUTED := $(SEQ_RESULTS)/6_final.odb
SEQ_LOGIC_SPICE := $(SEQ_FLOW_BUILD)/rf_sequencer_logic.spice
SEQ_LINES := $(SEQ_FLOW_BUILD)/lines/timed
SEQ_DELAY_BUILD := build/sequencer
SEQ_DELAY_CELLS := $(SEQ_DELAY_BUILD)/written

.PHONY: seq_flow seq_synth seq_delays

# The flow starts afresh because it does not track flow/config.mk or the SDC.
$(SEQ_SYNTH_NETLIST) $(SEQ_ROUTED) &: rtl/rf_sequencer.sv flow/config.mk flow/constraint.sdc
	flow/run_flow.sh route
	test -s $(SEQ_SYNTH_NETLIST) && test -s $(SEQ_ROUTED) && touch $(SEQ_SYNTH_NETLIST) $(SEQ_ROUTED)

# clock to line at each corner of the macro, and the delay cell that the co-simulation carries
$(SEQ_LINES): $(SEQ_ROUTED) flow/figures.tcl flow/line_corners.txt
	flow/run_flow.sh lines
	touch $@

$(SEQ_DELAY_CELLS): $(SEQ_LINES) tools/sequencer_delays.py spice/rf_sequencer.spice signoff/kiedualport.limits.toml
	rm -rf $(SEQ_DELAY_BUILD)
	python3 tools/sequencer_delays.py netlists --out $(SEQ_DELAY_BUILD)
	touch $@

seq_delays: $(SEQ_DELAY_CELLS)

# checks and figures of the routed design
seq_flow: $(SEQ_ROUTED)
	flow/run_flow.sh figures

seq_synth: $(SEQ_LOGIC_SPICE)

$(SEQ_LOGIC_SPICE): $(SEQ_SYNTH_NETLIST) tools/mapped_to_spice.py
	python3 tools/mapped_to_spice.py $< $@
