# HOKSA sequencer on sky130hd, through the stock ORFS flow

export DESIGN_NAME     = hoksa_seq
export DESIGN_NICKNAME = hoksa_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/hoksa_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Time both library extremes in every repair step, not the typical one alone.
LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep out the cells with 0.5 um pfet_01v8_hvt devices: the kit's ss model of that device leaks
# 0.66 uA at 125 C with its gate off, so three hold-repair delay gates drew 1.9 uA idle.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__clkdlybuf4s18* \
    sky130_fd_sc_hd__clkdlybuf4s25* sky130_fd_sc_hd__clkdlybuf4s50* sky130_fd_sc_hd__clkinvlp* \
    sky130_fd_sc_hd__sdfr*

# Keep the netlist small, for it is simulated as transistors in every run of the whole circuit:
# the ports drive and are driven by blocks a few tens of um away at 1 MHz, so no port buffers,
# and five flops need no more than the smallest clock buffers.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Size the die by hand: a dozen cells, but the grid's met4 and met5 straps sit on a 27 um pitch.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Keep the flow repeatable: one thread, no random start.
export NUM_CORES = 1
export ABC_AREA  = 1
