RTL := rtl/rf_sequencer_cosim.sv rtl/rf_sequencer.sv rtl/sky130_fd_sc_hd__dlclkp_1.sim.sv
COSIM_DIR := build/cosim
COSIM_LIB := build/rf_sequencer_cosim.so
SEQ_STIMULUS := bench/seq_cosim_clock.txt bench/seq_cosim_stimulus.spice
EXTRACTED := build/extracted
REDUCED_COLUMN := $(EXTRACTED)/rf_column_reduced.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test clean plots lp-power-mapped datasheet-runs

.DEFAULT_GOAL := all

include layout/Makefile.inc
include bench/seq_logic.mk
include model/Makefile.inc
include flow/Makefile.inc

all: $(COSIM_LIB) $(SEQ_STIMULUS) layout $(REDUCED_COLUMN) $(SEQ_LOGIC_SPICE) $(SEQ_DELAY_CELLS)

# The whole-macro benches simulate the extracted column with its fingers merged, which takes
# 1.3 times the schematic's time against 1.8 times for the netlist as extracted.
$(EXTRACTED)/rf_column.spice: $(LAYOUT_BUILD)/rf_column.gds signoff/rf_column.toml
	signoff extract signoff/rf_column.toml rf_column --to $(EXTRACTED)

$(REDUCED_COLUMN): $(EXTRACTED)/rf_column.spice tools/reduce_column.py
	python3 tools/reduce_column.py $< $@

# vlnggen names its output after the first argument ending in .v, so with .sv sources it writes
# a bare ".so", which is renamed here. The port order that it found is checked against the one
# that spice/rf_sequencer.spice wires. --x-initial-edge gives the asynchronous reset its falling
# edge when RST_N starts low, as an event-driven simulator would, because two-state Verilator
# otherwise sees no edge and leaves every flop at zero instead of its reset value.
$(COSIM_LIB): $(RTL) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --x-initial-edge --top-module rf_sequencer_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) </dev/null >vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	grep -q '^VL_DATA([0-9]*,pins_in,29,0)$$' $(COSIM_DIR)/_obj_dir/inputs.h
	test "$$(grep -c '^VL_DATA' $(COSIM_DIR)/_obj_dir/inputs.h)" = 1
	test "$$(grep '^VL_DATA' $(COSIM_DIR)/_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "control_out word_out "
	mv $(COSIM_DIR)/.so $@

# the wake-up count in the RTL sets the length of the sequencer bench
$(SEQ_STIMULUS) &: rtl/rf_sequencer.sv bench/seq_cosim_stimulus.py
	python3 bench/seq_cosim_stimulus.py

# regular netlists and whole-macro benches, committed beside their generators
netlists:
	python3 tools/gen_top.py
	python3 tools/make_benches.py

# A whole-macro run holds 3 to 4 GB. With six at a time on the 24 GB machine the same runs took
# up to 12 % more CPU time from one CI run to the next, so four run at a time.
test: all
	python3 tools/gen_top.py --check
	python3 tools/make_benches.py --check
	mkdir -p build
	python3 -m pytest -q --junitxml=build/pytest.xml tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j 4 || status=1; done; exit $$status

# Records too long for CI, each a signoff sim run of a bench that the configuration does not hold,
# from a copy of the configuration with the bench added. The whole-macro power run with the
# sequencer as its synthesised kit cells took 26 CPU-minutes at tt against 4 with the co-simulation.
RECORDS := build/records

lp-power-mapped: all
	mkdir -p $(RECORDS)
	cp signoff/kiedualport.toml $(RECORDS)/lp_power_mapped.toml
	printf '\n[[bench]]\nname = "lp_power_mapped"\ndeck = "bench/lp_power_mapped.sp"\npost = "python3 tools/rfcheck.py lp_power_mapped"\nminutes = 240\n' \
		>>$(RECORDS)/lp_power_mapped.toml
	signoff sim $(RECORDS)/lp_power_mapped.toml lp_power_mapped --corner tt --out $(RECORDS)/lp_power_mapped \
		| tee $(RECORDS)/lp_power_mapped.log

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB) $(LAYOUT_BUILD) $(EXTRACTED) $(SEQ_FLOW_BUILD) $(SEQ_DELAY_BUILD)

# Runs behind the datasheet's curves, then the curves themselves, committed. The plots need
# matplotlib.
DATASHEET := build/datasheet
CORNERS := tt ss_cold sf_cold ff_hot fs_hot

datasheet-runs: all
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	for corner in $(CORNERS); do \
		signoff sim signoff/kiedualport.toml model --corner $$corner --out $(DATASHEET)/model_$$corner \
			>$(DATASHEET)/model_$$corner.log 2>&1 || exit 1; \
	done
	signoff sim signoff/kiedualport.toml sa_offset --corner tt --samples 40 -j 2 \
		--out $(DATASHEET)/offset_tt >$(DATASHEET)/offset_tt.log 2>&1

plots: $(LAYOUT_BUILD)/rf_column.gds
	$(or $(PYTHON_EXE),python3) tools/plot_layout.py $< rf_column doc/rf_column.png
	python3 tools/plot_datasheet.py reads $(DATASHEET)/model_tt/spec/model/tt doc/read_waveforms.png
	python3 tools/plot_datasheet.py access $(DATASHEET) doc/access_corners.png
	python3 tools/plot_datasheet.py offset $(DATASHEET)/offset_tt/spec/sa_offset doc/offset_histogram.png
	python3 tools/plot_datasheet.py standby $(MODEL_RECORDS)/model_records.csv doc/standby_temperature.png
