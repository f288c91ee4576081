# ORFS configuration of the multiplier block; `make block` in the project's
# root runs it with CHORD_ROOT set and WORK_HOME in build/block
CHORD_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
BLOCK_DIR = $(CHORD_ROOT)/block

export DESIGN_NAME = cc_mul8
export DESIGN_NICKNAME = cc_mul8
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CHORD_ROOT)/build/block/cc_mul8.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# library cells with a layout
LAID_OUT := $(basename $(notdir $(wildcard $(CHORD_ROOT)/lef/cc_*.lef)))
export ADDITIONAL_LEFS = $(LAID_OUT:%=$(CHORD_ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(LAID_OUT:%=$(CHORD_ROOT)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(CHORD_ROOT)/lib/chord_carry_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(CHORD_ROOT)/lib/chord_carry_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CHORD_ROOT)/lib/chord_carry_slow_1p08V_125C.lib

export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# the platform's fill cells apply, decaps included. The decaps are clean beside and
# above the library's cells and bring the die's Activ density over AFil.g.

# core origin on the site grid, 20 um inside the die for the power ring
export DIE_AREA = 0 0 163.2 163.38
export CORE_AREA = 24.0 24.0 139.2 137.4
export PLACE_DENSITY = 0.55

export OR_SEED = 1
export USE_FILL = 1
