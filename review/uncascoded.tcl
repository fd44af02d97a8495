# Writes the olive_ref core without its cascodes (the first plan's core) as a SPICE subcircuit

set here [file dirname [file normalize [info script]]]
source [file join $here .. design olive_ref schematic.tcl]

# each cascode is replaced by a short from its source to its drain
set dropped {M8C M6C M7C M4C M11C MBN MBP RDB}
set shorts {D8 PG X6 PG X7 NG X4 VREF X11 IOUT}

foreach name $dropped {
    dict unset sizes $name
}
set lines {}
foreach device [expand $sizes $nets] {
    lassign $device name size terminals
    set terminals [lmap net $terminals {expr {[dict exists $shorts $net] ? [dict get $shorts $net] : $net}}]
    set model sky130_fd_pr__[dict get $size model]
    lappend lines "X$name $terminals $model W=[dict get $size w] L=[dict get $size l]"
}

puts "* olive_ref without cascodes, written by review/uncascoded.tcl"
puts ".subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0"
puts [join $lines \n]
puts ".ends"
