# ORFS platform for OGRIS cells on the ogris12t site (0.48 x 5.04 um), IHP SG13G2.
# Used through PLATFORM_DIR; the kit's tech LEF is read unchanged from $PDK_ROOT, the merged
# library LEF, GDS list and Liberty come from the project (see block/run.py, which sets OGRIS_*).
# Files of the stock ihp-sg13g2 platform that need no change are read where they lie.
KIT_PLATFORM ?= $(FLOW_HOME)/platforms/ihp-sg13g2
export PROCESS = ihp-sg13g2

export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ifeq ($(OGRIS_HYBRID),1)
# Hybrid block (make block HYBRID=1): the kit's cells for all logic, on CoreSite rows; OGRIS
# latches (the only OGRIS cells the RTL asks for) on ogris12t rows; one ROWPATTERN site.
export SC_LEF = $(KIT_CELLS)/lef/sg13g2_stdcell.lef
export ADDITIONAL_LEFS = $(OGRIS_MERGED_LEF) $(PLATFORM_DIR)/ogris_hybrid_site.lef
export TYP_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(OGRIS_LIBERTY)/ogris_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(OGRIS_LIBERTY)/ogris_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(OGRIS_LIBERTY)/ogris_fast_1p32V_m40C.lib
export GDS_FILES = $(KIT_CELLS)/gds/sg13g2_stdcell.gds $(OGRIS_GDS_FILES)
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 ogris_*
export FILL_CELLS = sg13g2_fill_2 sg13g2_fill_1 ogris_fill_4 ogris_fill_2 ogris_fill_1
export TIEHI_CELL_AND_PORT = sg13g2_tiehi L_HI
export TIELO_CELL_AND_PORT = sg13g2_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = sg13g2_buf_1 A X
export ABC_DRIVER_CELL = sg13g2_buf_4
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch_hybrid.v
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export PLACE_SITE = ogris_hybrid
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
else
export SC_LEF = $(OGRIS_MERGED_LEF)
export TYP_LIB_FILES = $(OGRIS_LIBERTY)/ogris_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(OGRIS_LIBERTY)/ogris_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(OGRIS_LIBERTY)/ogris_fast_1p32V_m40C.lib
export GDS_FILES = $(OGRIS_GDS_FILES)

# utility cells, and the hardened cells (placed only where the RTL names them), never used by
# synthesis or the resizer; the tap cell goes only at the row ends, as the end cap that closes the
# rows' guard rings (tapcell.tcl; README, "Placement rule")
export DONT_USE_CELLS = ogris_tap ogris_fill_1 ogris_fill_2 ogris_fill_4 ogris_st_* ogris_nstvb_*
export FILL_CELLS = ogris_fill_4 ogris_fill_2 ogris_fill_1
export TIEHI_CELL_AND_PORT = ogris_tiehi HI
export TIELO_CELL_AND_PORT = ogris_tielo LO
export MIN_BUF_CELL_AND_PORTS = ogris_cmos_buf_x1 A X
export ABC_DRIVER_CELL = ogris_cmos_buf_x4
export LATCH_MAP_FILE ?= $(PLATFORM_DIR)/cells_latch.v
export CTS_BUF_LIST ?= ogris_cmos_clkbuf_x1 ogris_cmos_clkbuf_x2 ogris_cmos_clkbuf_x4 ogris_cmos_clkbuf_x8
export PLACE_SITE = ogris12t
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
endif
export LIB_FILES = $(TYP_LIB_FILES)
export ABC_LOAD_IN_FF = 6.0
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export MATCH_CELL_FOOTPRINT = 1
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 17.5
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export FILL_CONFIG = $(KIT_PLATFORM)/fill.json
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
# VDD1 (NST-VB boost supply): a Metal3 strap per row and a Via2 on every NST-VB cell's VDD1
# bar, added after CTS when the cells no longer move (vdd1.tcl); checked before routing.
export POST_CTS_TCL = $(PLATFORM_DIR)/vdd1.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
