# DESIGN_CONFIG of logic/flow.sh; the project's root from it
MIKSTAK := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq_bbm
export PLATFORM = sky130hd
export VERILOG_FILES = $(MIKSTAK)/rtl/seq_bbm.sv
export SDC_FILE = $(MIKSTAK)/logic/seq_bbm.sdc

# SYNTHESIS
# SystemVerilog through Yosys's read_slang; -nofsm keeps the glitch-free state encoding
# (as logic/synth.tcl does)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm

# FLOORPLAN
# about 100 cells, 1,070 um2 (build/seq/seq_bbm.stat): room for hold buffers and the tree
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING
# repair at both Liberty corners, the kit's views nearest the ends of the logic supply's
# 1.62 to 1.98 V and -20 to 85 C (none above 1.95 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the tree's latencies reach the ports only once the SDC is read again after it
# (logic/post_cts.tcl); ORFS unsets SDC_FILE by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIKSTAK)/logic/post_cts.tcl
export MIKSTAK_SDC = $(SDC_FILE)

# CLOCK TREE
# thirteen sinks in one small block: one cluster of the smallest clock buffers
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100
