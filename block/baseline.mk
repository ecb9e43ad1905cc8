# kit-only baseline of the Mufar demo block

export DESIGN_NAME = kit_block
export DESIGN_NICKNAME = kit_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MUFAR_ROOT)/block/kit_block.v
export SDC_FILE = $(MUFAR_ROOT)/block/constraint.sdc

include $(MUFAR_ROOT)/block/common.mk
