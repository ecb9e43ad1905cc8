# Mufar demo block on the ihp-sg13g2 platform

export DESIGN_NAME = mufar_block
export DESIGN_NICKNAME = mufar_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MUFAR_ROOT)/block/mufar_block.v
export SDC_FILE = $(MUFAR_ROOT)/block/constraint.sdc

# Mufar views next to the kit's
export ADDITIONAL_LEFS = $(foreach cell,$(MUFAR_CELLS),$(MUFAR_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(MUFAR_CELLS),$(MUFAR_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(MUFAR_ROOT)/lib/mufar_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(MUFAR_ROOT)/lib/mufar_slow_1p08V_125C.lib

include $(MUFAR_ROOT)/block/common.mk

# kit cells of the source netlist that the repair steps must keep
export MUFAR_KEEP_INSTS = ^(cfg|zbuf)_[0-9_]+$$
export PRE_FLOORPLAN_TCL = $(MUFAR_ROOT)/block/protect.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(MUFAR_ROOT)/block/stripes.tcl
