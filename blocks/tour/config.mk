export DESIGN_NAME = tour
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

LIBRARY_CELLS := $(sort $(notdir $(basename $(wildcard $(PROJECT_DIR)/views/lef/*.lef))))

# design
export VERILOG_FILES = $(PROJECT_DIR)/blocks/tour.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# The platform takes extra Liberty only from ADDITIONAL_TYP_LIBS (and the slow and
# fast lists, which need CORNERS), and ignores ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/views/lib/umpire_adders_tt_1p20V_25C.lib
export ADDITIONAL_LEFS = $(foreach cell,$(LIBRARY_CELLS),$(PROJECT_DIR)/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(LIBRARY_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl

# floorplan
# The platform grid needs a core wider than 53.6 um for its TopMetal2
# straps, so the utilisation stays at 20% for a block this small.
export CORE_UTILIZATION = 20
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl

# placement and routing
# global_placement takes no seed and starts from the centre, so only the
# detailed router's seed is set.
export PLACE_DENSITY = 0.60
export OR_SEED = 7
