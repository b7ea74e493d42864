# Adder stage on ihp-sg13g2 through OpenROAD-flow-scripts

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ERHYST_HOME := $(abspath $(BLOCK_HOME)/../..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = adder_stage
export DESIGN_NICKNAME = adder_stage

# The structural netlist is the synthesis result.
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/adder_stage.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
export POST_SYNTH_TCL = $(BLOCK_HOME)/post_synth.tcl

# library views; the platform reads ADDITIONAL_TYP_LIBS, never ADDITIONAL_LIBS
export ADDITIONAL_LEFS = $(ERHYST_HOME)/views/lef/erhyst.lef
export ADDITIONAL_GDS = $(ERHYST_HOME)/build/gds/erhyst.gds
export ADDITIONAL_TYP_LIBS = $(ERHYST_HOME)/views/lib/erhyst_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ERHYST_HOME)/views/lib/erhyst_slow_1p08V_125C.lib

# The power ring wants a core of about 100 um or more (PDN-0185 below that).
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130

# Decap cells break rule M1.b of the kit's DRC, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

