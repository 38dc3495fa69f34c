# OpenRCX extraction of one test net with the ORFS ihp-sg13g2 platform's rules
#
# usage: openroad -no_init -exit openrcx.tcl, with CASE_DEF and CASE_SPEF set
#
# Reads the kit's tech and cell LEF, the DEF and the kit's typical Liberty (the flow's
# LIB_FILES), then extracts as the flow does: load.tcl sources the platform's setRC.tcl, and
# final_report.tcl defines one process corner of model index 0, runs extract_parasitics on the
# platform's RCX_RULES (rcx_patterns.rules) and writes the SPEF. OpenRCX takes wire R and C
# from the rules, but a via's resistance from the database, where setRC.tcl has set it to 2 ohm
# in place of the tech LEF's 20 ohm. setRC.tcl needs the Liberty's units.
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_def $::env(CASE_DEF)
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
source $platform/setRC.tcl

# Extract as final_report.tcl does
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(CASE_SPEF)
