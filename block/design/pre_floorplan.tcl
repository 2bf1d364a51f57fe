# Keep every OGRIS cell the RTL instantiates by name and the nets between them as written: the flow would
# remove buffers, resize inverters and buffer the ST inverters' large inputs (RSZ-3006 on a
# dont_touch load). The clock nets stay free for CTS.
# Supplies are connected first: a dont_touch instance keeps unconnected supply pins (ODB-0383).
source $::env(PLATFORM_DIR)/pdn_connect.tcl
foreach inst [get_cells u_*] { set_dont_touch $inst }
foreach net [get_nets -quiet {cmos_n* st_n* nstvb_n*}] { set_dont_touch $net }
