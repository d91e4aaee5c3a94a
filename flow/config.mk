# sequencer on sky130_fd_sc_hd through the OpenROAD flow scripts
# panramp compile runs this with PANRAMP_ROOT, SEQUENCER_PINS, SEQUENCER_DIE, SEQUENCER_CORE,
# SEQUENCER_CHANNELS and SEQUENCER_BITS set
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PANRAMP_ROOT)/rtl/sequencer.sv
export VERILOG_TOP_PARAMS = CHANNELS $(SEQUENCER_CHANNELS) BITS $(SEQUENCER_BITS)
export SDC_FILE = $(PANRAMP_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(PANRAMP_ROOT)/flow/sequencer.sdc

# Magic's licon.8a flags two spots inside every clkdlybuf4s and buf_16 cell of the kit, and the
# DAC's DRC runs Magic's full deck on the block, so hold repair takes other delay cells and the
# resizer other wire buffers (the 16-channel block took five buf_16)
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__buf_16

# the locked slow and fast corners for repair, as signoff times them
export CORNERS = ss_hot ss_cold ff_cold ff_hot
export SS_HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_COLD_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_COLD_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# as wide as the row of AMU slices, with the phase pins over their inputs
export DIE_AREA = $(SEQUENCER_DIE)
export CORE_AREA = $(SEQUENCER_CORE)
export IO_CONSTRAINTS = $(SEQUENCER_PINS)
export PLACE_PINS_ARGS = -exclude bottom:*
export PLACE_DENSITY = 0.4

# timing repair after the tree with the tree's latencies in the port budgets
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PANRAMP_ROOT)/flow/post_cts.tcl
export SKIP_REPORT_METRICS = 1
