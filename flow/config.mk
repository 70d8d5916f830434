export DESIGN_NAME = basram_seq
export PLATFORM = sky130hd

export SEQUENCER_HOME := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_HOME)/../rtl/basram_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_HOME)/constraint.sdc

# the flow passes the SDC's -period to abc as picoseconds, which would ask for 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# the port buffers would otherwise be delay cells (clkdlybuf4s50_1), nearly 2 ns each at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
# the port delays count from the built tree, so repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_HOME)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
