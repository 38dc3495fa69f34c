# Read a SPEF of top.v into OpenSTA and report each net
#
# usage: sta -no_init -no_splash -exit read_spef.tcl, with CASE_LIBRARY, CASE_SPEF and
# CASE_SPEF_OPTIONS (read_spef flags, may be empty) set
set here [file dirname [info script]]

read_liberty $::env(CASE_LIBRARY)
read_verilog $here/top.v
link_design top
set_cmd_units -capacitance fF
read_spef {*}$::env(CASE_SPEF_OPTIONS) $::env(CASE_SPEF)
foreach net {in mid out} {
    report_net -digits 6 $net
}
