# Writes olive_ref with MBP's degeneration RDB shorted, so that PC no longer follows the mirrors' drop

set here [file dirname [file normalize [info script]]]
source [file join $here .. design olive_ref schematic.tcl]

dict unset sizes RDB
set lines {}
foreach device [expand $sizes $nets] {
    lassign $device name size terminals
    lappend lines "X$name $terminals sky130_fd_pr__[dict get $size model] W=[dict get $size w] L=[dict get $size l]"
}

puts "* olive_ref with RDB shorted, written by review/rdb_shorted.tcl"
puts ".subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0"
puts [join $lines \n]
# the short keeps the node SB, which the headroom deck reads
puts "VRDB SB VDD 0"
puts ".ends"
