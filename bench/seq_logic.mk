seq_logic_default_goal := $(.DEFAULT_GOAL)

SEQ_LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_LOGIC_BUILD := $(SEQ_LOGIC_ROOT)/build/logic
SEQ_LOGIC_RTL := $(addprefix $(SEQ_LOGIC_ROOT)/rtl/,rf_sequencer.sv sky130_fd_sc_hd__dlclkp_1.sim.sv)
SEQ_LOGIC_MODEL := $(addprefix $(SEQ_LOGIC_ROOT)/model/,rf_array_model.sv kiedualport_model.sv)

.PHONY: seq_bench seq_reset

# compile and run a testbench, then print its log
# The run fails unless vvp exits cleanly and the last line holds the figure, so a crash, the
# bench's tick limit or a missing line never leaves a figure behind.
define seq_logic_run
	@rm -f $(SEQ_LOGIC_BUILD)/$(1).vvp $(SEQ_LOGIC_BUILD)/$(1).log
	@mkdir -p $(SEQ_LOGIC_BUILD)
	@iverilog -g2012 -I $(SEQ_LOGIC_ROOT)/model/params -s $(1) -o $(SEQ_LOGIC_BUILD)/$(1).vvp \
		$(SEQ_LOGIC_ROOT)/bench/$(1).sv $(3)
	@vvp -n $(SEQ_LOGIC_BUILD)/$(1).vvp >$(SEQ_LOGIC_BUILD)/$(1).log; status=$$?; \
		cat $(SEQ_LOGIC_BUILD)/$(1).log; \
		test $$status -eq 0 && tail -n 1 $(SEQ_LOGIC_BUILD)/$(1).log | grep -Eq '^$(2) = [0-9]+$$'
endef

seq_bench:
	$(call seq_logic_run,seq_bench,failures,$(SEQ_LOGIC_RTL) $(SEQ_LOGIC_MODEL))

seq_reset:
	$(call seq_logic_run,seq_reset,unknown_outputs,$(SEQ_LOGIC_RTL))

# an included file leaves the default goal to the main Makefile
.DEFAULT_GOAL := $(seq_logic_default_goal)
