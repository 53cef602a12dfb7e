# Sequencer testbench build

TB_BUILD = build/tb
TB_NETLIST = $(TB_BUILD)/read_sequencer_netlist.v
TB_BENCH = $(TB_BUILD)/sequencer_tb.vvp
TB_RESET = $(TB_BUILD)/sequencer_reset_tb.vvp

.PHONY: logic-bench

# Run the bench, then the reset test
# A run counts only if vvp exits cleanly and prints its figure exactly once.
TB_RUN = vvp -n $(1) > $(1:.vvp=.log) 2>&1; status=$$?; cat $(1:.vvp=.log); \
  if [ $$status -ne 0 ]; then echo "$(notdir $(1)): vvp exited with status $$status"; exit 1; fi; \
  if [ "$$(grep -c '^$(2) = [0-9][0-9]*$$' $(1:.vvp=.log))" -ne 1 ]; then \
    echo "$(notdir $(1)): no single $(2) line"; exit 1; fi

logic-bench: $(TB_BENCH) $(TB_RESET)
	@$(call TB_RUN,$(TB_BENCH),failures)
	@$(call TB_RUN,$(TB_RESET),unknown_outputs)

# Rename the netlist's module
# The bench runs the RTL and the netlist side by side, so the netlist needs a module name of its own.
$(TB_NETLIST): $(SEQUENCER_NETLIST)
	@mkdir -p $(TB_BUILD)
	sed 's/^module read_sequencer(/module read_sequencer_netlist(/' $< > $@
	@if [ "$$(grep -c '^module read_sequencer_netlist(' $@)" -ne 1 ]; then echo "$@: module not renamed"; exit 1; fi

# Compile with the kit models
# The Icarus log keeps the kit models' "sorry" lines about ifnone paths.
$(TB_BENCH): tb/sequencer_tb.sv tb/output_names.svh rtl/read_sequencer.sv $(TB_NETLIST) tb/tb.mk
	@mkdir -p $(TB_BUILD)
	iverilog -g2012 -I tb -s sequencer_tb -o $@ tb/sequencer_tb.sv rtl/read_sequencer.sv $(TB_NETLIST) \
	  $(STDCELL_VERILOG) 2> $(TB_BUILD)/sequencer_tb_iverilog.log \
	  || { cat $(TB_BUILD)/sequencer_tb_iverilog.log; rm -f $@; exit 1; }

$(TB_RESET): tb/sequencer_reset_tb.sv tb/output_names.svh $(SEQUENCER_NETLIST) tb/tb.mk
	@mkdir -p $(TB_BUILD)
	iverilog -g2012 -I tb -s sequencer_reset_tb -o $@ tb/sequencer_reset_tb.sv $(SEQUENCER_NETLIST) \
	  $(STDCELL_VERILOG) 2> $(TB_BUILD)/sequencer_reset_tb_iverilog.log \
	  || { cat $(TB_BUILD)/sequencer_reset_tb_iverilog.log; rm -f $@; exit 1; }
