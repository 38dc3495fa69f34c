# OpenSTA reads a test net's Verilog and a SPEF of it
#
# usage: sta -no_init -no_splash -exit link.tcl, with CASE_NET, CASE_LIBRARY and CASE_SPEF set
#
# Links the Verilog (whose tied receiver inputs are constants), reads the SPEF onto it and
# prints the net's report, so a SPEF whose names do not match the netlist shows
# as a warning.
set here [file dirname [info script]]
set net $::env(CASE_NET)

read_liberty $::env(CASE_LIBRARY)
read_verilog $here/$net.v
link_design $net
read_spef $::env(CASE_SPEF)

# Print the annotated wire capacitance
report_net -digits 6 $net
