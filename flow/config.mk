# ----------------------------------------------------------------------------
# config.mk    OpenROAD-flow-scripts design of the demonstration block
# ----------------------------------------------------------------------------

export DESIGN_NAME     = apsel_demo
export DESIGN_NICKNAME = apsel_demo
export PLATFORM        = apsel
export PLATFORM_DIR    = $(APSEL_ROOT)/build/platform

# Written from library cells, so synthesis only links it
export SYNTH_NETLIST_FILES = $(APSEL_ROOT)/flow/apsel_demo.v
export SDC_FILE            = $(APSEL_ROOT)/flow/apsel_demo.sdc

# Fourteen rows of 100 sites. The first and last take an extra tap, which
# leaves no room for a flip-flop there.
export DIE_AREA      = 0 0 57.6 52.92
export CORE_AREA     = 4.8 5.88 52.8 47.04
export PLACE_DENSITY = 0.85

export OR_SEED = 1

# The library has no tie, buffer or antenna diode yet
export SKIP_REPAIR_TIE_FANOUT  = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_ANTENNA_REPAIR     = 1
export GPL_TIMING_DRIVEN       = 0
export REMOVE_ABC_BUFFERS      = 1
export PRE_RESIZE_TCL          = $(APSEL_ROOT)/flow/no_buffer.tcl
export PRE_CTS_TCL             = $(APSEL_ROOT)/flow/no_buffer.tcl
