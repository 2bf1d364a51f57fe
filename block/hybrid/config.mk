# ORFS design config of the hybrid demonstrator (make block HYBRID=1): kit cells and OGRIS
# latches in one block on the ROWPATTERN site ogris_hybrid (platform config.mk, OGRIS_HYBRID=1).
export DESIGN_NAME = ogris_hybrid
export DESIGN_NICKNAME = ogris_hybrid
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(OGRIS_BLOCK)/platform
export OGRIS_HYBRID = 1
export VERILOG_FILES = $(OGRIS_BLOCK)/hybrid/ogris_hybrid.v
export SDC_FILE = $(OGRIS_SDC)
export DIE_AREA = 0 0 175 175
export CORE_AREA = 27.5 27.5 147.5 147.5
export PRE_FLOORPLAN_TCL = $(OGRIS_BLOCK)/platform/pdn_connect.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
# detailed placement optimisation does not handle the two row heights (trial, tools notes)
export ENABLE_DPO = 0
# CTS: no dummy loads. A dummy load is a buffer with a floating output; when no other instance
# of its master (here sg13g2_buf_2) uses that output, the kit's LVS drops the unused pin from the
# layout circuit and reports a port mismatch (seen: "layout pin None / schematic pin X").
# (The OGRIS block keeps them: every OGRIS cell is instantiated there with its output used.)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list {sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8}
