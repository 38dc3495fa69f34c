# Ladder of 2 mm of minimum-width Metal1, as SPICE and SPEF
#
# usage: tclsh make_ladder.tcl OUT_FOLDER
# Resistance from the kit ITF's sheet resistance, capacitance from the tech LEF's
# area and edge capacitance, both at the layer's minimum width from the tech LEF.

set length_um 2000.0
set segments 50

set kit $::env(PDK_ROOT)/ihp-sg13g2
set out [lindex $argv 0]
file mkdir $out

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sheet resistance from the ITF
set itf [slurp $kit/libs.tech/parasitics/itf/sg13g2_typ.itf]
if {![regexp {CONDUCTOR\s+Metal1\s+\{[^\}]*RPSQ=([0-9.eE+-]+)} $itf -> sheet_ohm]} {
    error "no Metal1 RPSQ in the ITF"
}

# Width and capacitance from the tech LEF
set lef [slurp $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
if {![regexp {LAYER Metal1\s.*?END Metal1} $lef layer]} {
    error "no Metal1 layer in the tech LEF"
}
foreach {name pattern} {
    width_um {\n\s*WIDTH\s+([0-9.eE+-]+)\s*;}
    area_pf {CPERSQDIST\s+([0-9.eE+-]+)}
    edge_pf {EDGECAPACITANCE\s+([0-9.eE+-]+)}
} {
    if {![regexp $pattern $layer -> value]} {
        error "no $name for Metal1 in the tech LEF"
    }
    set $name $value
}

set resistance [expr {$sheet_ohm * $length_um / $width_um}]
set capacitance_pf [expr {($area_pf * $width_um + 2 * $edge_pf) * $length_um}]
set segment_ohm [expr {$resistance / $segments}]
set segment_pf [expr {$capacitance_pf / $segments}]
puts "ladder: R = [format %.1f $resistance] ohm, C = [format %.2f [expr {$capacitance_pf * 1000}]] fF, $segments segments"

# Name node i of the ladder, from the near end at 0 to the far end
proc node {i near inner far} {
    global segments
    if {$i == 0} { return $near }
    if {$i == $segments} { return $far }
    return $inner$i
}

# Write the SPICE ladder, half a segment's capacitance at each end
set spice [open $out/ladder.sp w]
puts $spice "* 2 mm Metal1 ladder, written by make_ladder.tcl"
puts $spice ".subckt metal1_ladder near far"
for {set i 0} {$i < $segments} {incr i} {
    set from [node $i near n far]
    set to [node [expr {$i + 1}] near n far]
    puts $spice "R$i $from $to $segment_ohm"
    puts $spice "CA$i $from 0 [expr {$segment_pf / 2}]p"
    puts $spice "CB$i $to 0 [expr {$segment_pf / 2}]p"
}
puts $spice ".ends"
close $spice

# Write the same ladder as SPEF on net out of top.v
set spef [open $out/top.spef w]
puts $spef "*SPEF \"IEEE 1481-1998\""
puts $spef "*DESIGN \"top\""
puts $spef "*DATE \"none\""
puts $spef "*VENDOR \"gupi\""
puts $spef "*PROGRAM \"make_ladder.tcl\""
puts $spef "*VERSION \"1\""
puts $spef "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\""
puts $spef "*DIVIDER /"
puts $spef "*DELIMITER :"
puts $spef "*BUS_DELIMITER \[ \]"
puts $spef "*T_UNIT 1 NS"
puts $spef "*C_UNIT 1 PF"
puts $spef "*R_UNIT 1 OHM"
puts $spef "*L_UNIT 1 HENRY"
puts $spef ""
puts $spef "*PORTS"
puts $spef "in I"
puts $spef "out O"
puts $spef ""
puts $spef "*D_NET out $capacitance_pf"
puts $spef "*CONN"
puts $spef "*I u1:X O *D sg13g2_buf_8"
puts $spef "*P out O"
puts $spef "*CAP"
for {set i 0} {$i <= $segments} {incr i} {
    set share [expr {($i == 0 || $i == $segments) ? 0.5 : 1.0}]
    puts $spef "[expr {$i + 1}] [node $i u1:X out: out] [expr {$share * $segment_pf}]"
}
puts $spef "*RES"
for {set i 0} {$i < $segments} {incr i} {
    puts $spef "[expr {$i + 1}] [node $i u1:X out: out] [node [expr {$i + 1}] u1:X out: out] $segment_ohm"
}
puts $spef "*END"
close $spef
