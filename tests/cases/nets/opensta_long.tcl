# OpenSTA's delay calculators on the long test net
#
# usage: sta -no_init -no_splash -exit opensta_long.tcl, with CASE_SLEW_NS, CASE_LIBRARY and CASE_SPEF set
#
# Prints, for each calculator and edge, the arrival and slew at the driver pin u_driver/X, at the
# middle sink u_sink_1/A and at the far sink u_sink_2/A, as name = value lines in seconds.
set here [file dirname [info script]]

read_liberty $::env(CASE_LIBRARY)
read_verilog $here/long.v
link_design long
read_spef $::env(CASE_SPEF)
set_input_transition $::env(CASE_SLEW_NS) [get_ports in]
set_load 0 [get_ports {out_1 out_2}]

# Print one point of a path report
proc point_figures {report point name} {
    foreach line [split $report "\n"] {
        if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+[\^v]\s+(\S+) \(} $line -> slew_ns delay_ns time_ns found]} {
            if {$found eq $point} {
                puts "${name}_delay = [expr {$time_ns * 1e-9}]"
                puts "${name}_slew = [expr {$slew_ns * 1e-9}]"
                return 1
            }
        }
    }
    return 0
}

foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole arnoldi} {
    set_delay_calculator $calculator
    foreach edge {rise fall} {
        set found 0
        foreach {port sink node} {out_1 u_sink_1/A middle out_2 u_sink_2/A far} {
            sta::redirect_string_begin
            report_checks -unconstrained -from [get_ports in] -${edge}_to [get_ports $port] -fields {slew input_pins} -digits 5
            set report [sta::redirect_string_end]
            incr found [point_figures $report $sink ${calculator}_${node}_${edge}]
            if {$port eq "out_2"} { incr found [point_figures $report u_driver/X ${calculator}_pin_${edge}] }
        }
        if {$found != 3} {
            puts "error: the path reports of $calculator $edge lack a point"
            exit 1
        }
    }
}
