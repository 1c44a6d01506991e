# writes the checkerboard access sequence
# usage: tclsh tcl/patterns.tcl checkerboard > SEQUENCE
#
# a cell holds (row + column) mod 2, and the four bits of a word share their column's
# parity, so a word is 0x0 or 0xf by addr[2] + addr[0]

proc checker {address} {
    return [expr {((($address >> 2) + $address) & 1) ? 15 : 0}]
}

proc checkerboard {} {
    puts "# written by tcl/patterns.tcl; do not edit"
    puts "period 20"
    puts "steady"
    puts "idle"
    for {set address 0} {$address < 64} {incr address} {
        puts "write $address [checker $address]"
    }
    for {set address 0} {$address < 64} {incr address} {
        puts "read $address [checker $address]"
    }
    # inverse on the farthest row
    for {set address 60} {$address < 64} {incr address} {
        puts "write $address [expr {15 - [checker $address]}]"
    }
    for {set address 60} {$address < 64} {incr address} {
        puts "read $address [expr {15 - [checker $address]}]"
    }
}

if {$argc != 1 || [lindex $argv 0] ne "checkerboard"} {
    puts stderr "usage: tclsh tcl/patterns.tcl checkerboard"
    exit 2
}
checkerboard
