# ---------------------------------------------------------------------------------------------
# fastroute.tcl: global routing layers of zeboc_trim
# ---------------------------------------------------------------------------------------------
# ORFS hook FASTROUTE_TCL, run at the floorplan; the settings stay in the database for the
# later stages. The platform's layers and 20 % adjustment, then met1 kept mostly for the
# cells' pins. With 20 % on met1, global routing put 45 % of its wiring there and detailed
# routing started from 2127 violations; with 80 %, 15 % and 1123 violations (the same
# placement, one run each).
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment met1 0.8
