# OpenROAD-flow-scripts configuration of gsb_pufblock. `make block` runs it with PROJECT_ROOT set
# to the project's root; the cells' views come from the project's build.
export DESIGN_NAME = gsb_pufblock
export DESIGN_NICKNAME = gsb_pufblock
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(PROJECT_ROOT)/block
ROW_CELLS := gsb_pufcell_1 gsb_pufsa_1 gsb_refgen_1 gsb_tap2h gsb_trng_1

export VERILOG_FILES = $(sort $(wildcard $(BLOCK_DIR)/rtl/*.v))
export SDC_FILE = $(BLOCK_DIR)/gsb_pufblock.sdc

# The row cells: the site first, so that the cells' LEF can name it
export ADDITIONAL_LEFS = $(PROJECT_ROOT)/lef/gsb_site.lef \
	$(foreach cell,$(ROW_CELLS),$(PROJECT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/build/lib/gusset_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/build/lib/gusset_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_ROOT)/build/lib/gusset_fast_1p32V_m40C.lib
export ADDITIONAL_SITES = GsbSite2H
export CORNERS = slow fast

# Die and core on the site grid: 314 sites by 24 rows, 19.2 um and 18.9 um inside the die for the
# platform's power ring.
export DIE_AREA = 0 0 189.12 128.52
export CORE_AREA = 19.2 18.9 169.92 109.62
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/power_grid.tcl
export PLACE_DENSITY = 0.60

# One seed, so that a run repeats
export OR_SEED = 1
