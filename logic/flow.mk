# THE SEQUENCER THROUGH THE STOCK OPENROAD FLOW (ORFS in $(FLOW_HOME), sky130hd)
# logic/flow.sh runs it afresh into build/flow; the seq_flow bench reads the routed result
SEQ_FLOW := build/flow/results/sky130hd/seq_bbm/base/6_final.odb
SEQ_FLOW_INPUTS := rtl/seq_bbm.sv logic/flow.sh logic/config.mk logic/seq_bbm.sdc logic/post_cts.tcl

.PHONY: flow
flow: $(SEQ_FLOW)

$(SEQ_FLOW): $(SEQ_FLOW_INPUTS)
	bash logic/flow.sh
