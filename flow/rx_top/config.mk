export DESIGN_NAME = rx_top
AKESIL_SOURCES = rx_gearbox.sv prbs7_check.sv regs.sv sequencer.sv offset_cal.sv delay_search.sv rx_top.sv

# FLOORPLAN
export DIE_AREA = 0 0 340 340
export CORE_AREA = 20 20 320 320
export PLACE_DENSITY = 0.45

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
