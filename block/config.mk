export DESIGN_NAME = zipfa_adders
export DESIGN_NICKNAME = zipfa_adders
export PLATFORM = ihp-sg13g2

ZIPFA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(ZIPFA_ROOT)/block/adders.v
export SDC_FILE = $(ZIPFA_ROOT)/block/constraint.sdc

# zipfa views
ZIPFA_CELLS = zipfa_fa_cmos_1
export ADDITIONAL_LEFS = $(ZIPFA_ROOT)/lef/zipfa_site.lef $(ZIPFA_CELLS:%=$(ZIPFA_ROOT)/lef/%.lef)
export ADDITIONAL_LIBS = $(ZIPFA_ROOT)/lib/zipfa_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(ZIPFA_CELLS:%=$(ZIPFA_ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES = zipfa_DoubleSite

# the platform builds its corner lists from these, not from ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(ZIPFA_ROOT)/lib/zipfa_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ZIPFA_ROOT)/lib/zipfa_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20.16 20.16 139.68 139.86
export PLACE_DENSITY = 0.45

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
