# ORFS design config of the OGRIS demonstrator; block/run.py sets WORK_HOME and the OGRIS_*
# inputs (merged LEF, GDS list, Liberty folder).
export DESIGN_NAME = ogris_demo
export DESIGN_NICKNAME = ogris_demo
# the process name: ORFS looks up the KLayout layer map in $(FLOW_HOME)/platforms/$(PLATFORM);
# everything else comes from PLATFORM_DIR (block/platform, the ogris12t platform)
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(OGRIS_BLOCK)/platform
export VERILOG_FILES = $(OGRIS_BLOCK)/design/ogris_demo.v
export SDC_FILE = $(OGRIS_SDC)
export DIE_AREA = 0 0 175 175
export CORE_AREA = 27.5 27.5 147.5 147.5
export PRE_FLOORPLAN_TCL = $(OGRIS_BLOCK)/design/pre_floorplan.tcl
# no cell may be added after CTS: VDD1 vias are placed then (platform/vdd1.tcl)
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
