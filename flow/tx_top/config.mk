export DESIGN_NAME = tx_top
AKESIL_SOURCES = tx_seq.sv prbs7_gen.sv tx_gearbox.sv tx_top.sv

# FLOORPLAN
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.6

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
