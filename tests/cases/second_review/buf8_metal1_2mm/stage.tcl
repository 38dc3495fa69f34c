# OpenSTA's delay calculators on sg13g2_buf_8 driving 2 mm of Metal1
#
# usage: sta -no_init -exit stage.tcl, with CASE_CORNER, CASE_SLEW_NS, CASE_LIBRARY and CASE_SPEF set
set here [file dirname [info script]]
set corner $::env(CASE_CORNER)
set slew $::env(CASE_SLEW_NS)

read_liberty $::env(CASE_LIBRARY)
read_verilog $here/top.v
link_design top
read_spef $::env(CASE_SPEF)
set_input_transition $slew [get_ports in]
set_load 0 [get_ports out]

# Print the pin and far-end figures of each calculator and edge
foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole arnoldi} {
    set_delay_calculator $calculator
    foreach edge {rise fall} {
        sta::redirect_string_begin
        report_checks -unconstrained -from [get_ports in] -${edge}_to [get_ports out] -fields {slew} -digits 5
        set report [sta::redirect_string_end]
        set found 0
        foreach line [split $report "\n"] {
            if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+[\^v]\s+(\S+) \(} $line -> slew_ns delay_ns time_ns point]} {
                if {$point eq "u1/X"} {
                    puts "${calculator}_${edge}_pin_delay = [expr {$time_ns * 1e-9}]"
                    puts "${calculator}_${edge}_pin_slew = [expr {$slew_ns * 1e-9}]"
                    incr found
                } elseif {$point eq "out"} {
                    puts "${calculator}_${edge}_far_delay = [expr {$time_ns * 1e-9}]"
                    puts "${calculator}_${edge}_far_slew = [expr {$slew_ns * 1e-9}]"
                    incr found
                }
            }
        }
        if {$found != 2} {
            puts "error: no path report for $calculator $edge"
            puts $report
            exit 1
        }
    }
}
