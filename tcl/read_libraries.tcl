# Read every merged library with OpenSTA
foreach corner {tt ss ff} {
    set path build/lib/gupi_$corner.lib
    if {![file exists $path]} {
        puts "missing $path"
        exit 1
    }
    read_liberty $path
    puts "read $path"
}
