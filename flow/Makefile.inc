SEQ_FLOW_BUILD := build/flow
SEQ_SYNTH_NETLIST := $(SEQ_FLOW_BUILD)/results/sky130hd/rf_sequencer/base/1_2_yosys.v
SEQ_LOGIC_SPICE := $(SEQ_FLOW_BUILD)/rf_sequencer_logic.spice

.PHONY: seq_flow seq_synth

# place and route, then the figures
seq_flow:
	flow/run_flow.sh

seq_synth: $(SEQ_LOGIC_SPICE)

# Synthesis alone, the same as the first step of seq_flow. It starts afresh because the flow
# does not track flow/config.mk or the SDC.
$(SEQ_SYNTH_NETLIST): rtl/rf_sequencer.sv flow/config.mk flow/constraint.sdc
	mkdir -p $(SEQ_FLOW_BUILD)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(SEQ_FLOW_BUILD) \
		NUM_CORES=2 clean_synth synth >$(SEQ_FLOW_BUILD)/synth.log 2>&1 \
		|| { tail -20 $(SEQ_FLOW_BUILD)/synth.log; exit 1; }
	test -s $@ && touch $@

$(SEQ_LOGIC_SPICE): $(SEQ_SYNTH_NETLIST) tools/mapped_to_spice.py
	python3 tools/mapped_to_spice.py $< $@
