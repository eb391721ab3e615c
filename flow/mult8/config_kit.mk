# ORFS configuration of the comparison multiplier on kit gates alone (ihp-sg13g2), run by make block-kit from
# the netlist that flow/mult8/synth.py --kit writes; the same floorplan, tracks and settings as flow/mult8/config.mk
export DESIGN_NAME = mult8
export DESIGN_NICKNAME = mult8
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EDDER)/rtl/mult8_kit.v
export SYNTH_NETLIST_FILES = $(EDDER)/build/mult8_kit/synth.v
export SDC_FILE = $(EDDER)/flow/mult8/mult8.sdc
# the SDC again after clock tree synthesis, where ORFS no longer names SDC_FILE
export EDDER_SDC = $(EDDER)/flow/mult8/mult8.sdc

include $(EDDER)/flow/mult8/common.mk
