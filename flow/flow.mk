# Sequencer flow build

FLOW_WORK = build/flow
FLOW_ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2

.PHONY: flow flow-bench flow-clean

# Verilog to a finished layout
flow:
	$(FLOW_ORFS)

# Flow from scratch, then slack and violations
flow-bench:
	python3 flow/bench.py

flow-clean:
	rm -rf $(FLOW_WORK)
