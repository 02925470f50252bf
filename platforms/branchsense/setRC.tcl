# Layer and via RC for the estimates of placement, CTS and global routing
# (ORFS sources PLATFORM_DIR/setRC.tcl). Same metal stack as the kit
# platform of ORFS: its file is used where it lies.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
